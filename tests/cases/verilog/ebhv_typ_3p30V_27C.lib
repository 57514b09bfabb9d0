/* ebhv_detff_cfi_1 only. The tables are from earlier characterisation runs, edited for these tests; the
   input-pin internal_power groups and their templates are those that ebhvdetgen.characterise wrote on main
   after b74bb21, with its settled energy windows. The group from CLK to Q when !CLK is the one when CLK with
   its entries doubled, so that a page that swaps the two edges shows. */
library (ebhv_typ_3p30V_27C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 27;
  operating_conditions (typ_3p30V_27C) {
    process : 1;
    voltage : 3.3;
    temperature : 27;
  }
  default_operating_conditions : typ_3p30V_27C;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.3, 1, 3");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.3, 1, 3");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.3, 1.5");
    index_2 ("0.05, 0.3, 1.5");
  }
  power_lut_template (clock_pin_energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.08, 0.3, 0.6, 1");
  }
  power_lut_template (data_pin_energy_3) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.3, 1.5");
  }
  cell (ebhv_detff_cfi_1) {
    area : 62.8992;
    cell_leakage_power : 21.5;
    leakage_power () {
      value : 11.2;
      when : "!CLK & !D & !Q";
    }
    leakage_power () {
      value : 24.7;
      when : "!CLK & !D & Q";
    }
    leakage_power () {
      value : 18.9;
      when : "!CLK & D & !Q";
    }
    leakage_power () {
      value : 31.6;
      when : "!CLK & D & Q";
    }
    leakage_power () {
      value : 13.8;
      when : "CLK & !D & !Q";
    }
    leakage_power () {
      value : 22.1;
      when : "CLK & !D & Q";
    }
    leakage_power () {
      value : 20.4;
      when : "CLK & D & !Q";
    }
    leakage_power () {
      value : 29.3;
      when : "CLK & D & Q";
    }
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00742;
      max_transition : 3;
      min_pulse_width_high : 0.155;
      min_pulse_width_low : 0.4302;
      internal_power () {
        when : "!D&!Q";
        rise_power (clock_pin_energy_5) {
          index_1 ("0.02, 0.08, 0.3, 0.6, 1");
          values ("-0.006512, -0.00644171, 0.0119773, 0.0440969, 0.0895354");
        }
        fall_power (clock_pin_energy_5) {
          index_1 ("0.02, 0.08, 0.3, 0.6, 1");
          values ("0.107242, 0.107504, 0.127017, 0.15927, 0.204653");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (clock_pin_energy_5) {
          index_1 ("0.02, 0.08, 0.3, 0.6, 1");
          values ("-0.00574176, -0.00507739, 0.0136157, 0.0452543, 0.0901691");
        }
        fall_power (clock_pin_energy_5) {
          index_1 ("0.02, 0.08, 0.3, 0.6, 1");
          values ("0.11219, 0.112478, 0.132525, 0.165015, 0.210553");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00318;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.3, 1.5");
          index_2 ("0.05, 0.3, 1.5");
          values ( \
            "0.1235, 0.1185, 0.0945", \
            "0.141, 0.136, 0.112", \
            "0.225, 0.22, 0.196" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.3, 1.5");
          index_2 ("0.05, 0.3, 1.5");
          values ( \
            "0.152, 0.147, 0.123", \
            "0.172, 0.167, 0.143", \
            "0.268, 0.263, 0.239" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.3, 1.5");
          index_2 ("0.05, 0.3, 1.5");
          values ( \
            "0.013, 0.0255, 0.0855", \
            "0.0055, 0.018, 0.078", \
            "-0.0305, -0.018, 0.042" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.3, 1.5");
          index_2 ("0.05, 0.3, 1.5");
          values ( \
            "-0.0205, -0.008, 0.052", \
            "-0.0305, -0.018, 0.042", \
            "-0.0785, -0.066, -0.006" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.3, 1.5");
          index_2 ("0.05, 0.3, 1.5");
          values ( \
            "0.1785, 0.1735, 0.1495", \
            "0.196, 0.191, 0.167", \
            "0.28, 0.275, 0.251" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.3, 1.5");
          index_2 ("0.05, 0.3, 1.5");
          values ( \
            "0.141, 0.136, 0.112", \
            "0.161, 0.156, 0.132", \
            "0.257, 0.252, 0.228" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.3, 1.5");
          index_2 ("0.05, 0.3, 1.5");
          values ( \
            "-0.033, -0.0205, 0.0395", \
            "-0.0405, -0.028, 0.032", \
            "-0.0765, -0.064, -0.004" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.3, 1.5");
          index_2 ("0.05, 0.3, 1.5");
          values ( \
            "-0.0085, 0.004, 0.064", \
            "-0.0185, -0.006, 0.054", \
            "-0.0665, -0.054, 0.006" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_pin_energy_3) {
          index_1 ("0.05, 0.3, 1.5");
          values ("-0.0420608, 0.000377317, 0.20537");
        }
        fall_power (data_pin_energy_3) {
          index_1 ("0.05, 0.3, 1.5");
          values ("0.103593, 0.132538, 0.324486");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_pin_energy_3) {
          index_1 ("0.05, 0.3, 1.5");
          values ("-0.0246678, 0.0166613, 0.222133");
        }
        fall_power (data_pin_energy_3) {
          index_1 ("0.05, 0.3, 1.5");
          values ("0.0914697, 0.120177, 0.311195");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.3236, 0.3392, 0.3977, 0.5537, 0.9047", \
            "0.3287, 0.3443, 0.4028, 0.5588, 0.9098", \
            "0.3474, 0.363, 0.4215, 0.5775, 0.9285", \
            "0.4069, 0.4225, 0.481, 0.637, 0.988", \
            "0.5769, 0.5925, 0.651, 0.807, 1.158" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.30016, 0.31056, 0.34956, 0.45356, 0.68756", \
            "0.30484, 0.31524, 0.35424, 0.45824, 0.69224", \
            "0.322, 0.3324, 0.3714, 0.4754, 0.7094", \
            "0.3766, 0.387, 0.426, 0.53, 0.764", \
            "0.5326, 0.543, 0.582, 0.686, 0.92" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.06368, 0.08608, 0.17008, 0.39408, 0.89808", \
            "0.06392, 0.08632, 0.17032, 0.39432, 0.89832", \
            "0.0648, 0.0872, 0.1712, 0.3952, 0.8992", \
            "0.0676, 0.09, 0.174, 0.398, 0.902", \
            "0.0756, 0.098, 0.182, 0.406, 0.91" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05296, 0.06856, 0.12706, 0.28306, 0.63406", \
            "0.05314, 0.06874, 0.12724, 0.28324, 0.63424", \
            "0.0538, 0.0694, 0.1279, 0.2839, 0.6349", \
            "0.0559, 0.0715, 0.13, 0.286, 0.637", \
            "0.0619, 0.0775, 0.136, 0.292, 0.643" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.3481, 0.3637, 0.4222, 0.5782, 0.9292", \
            "0.3547, 0.3703, 0.4288, 0.5848, 0.9358", \
            "0.3789, 0.3945, 0.453, 0.609, 0.96", \
            "0.4559, 0.4715, 0.53, 0.686, 1.037", \
            "0.6759, 0.6915, 0.75, 0.906, 1.257" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.2848, 0.2952, 0.3342, 0.4382, 0.6722", \
            "0.2884, 0.2988, 0.3378, 0.4418, 0.6758", \
            "0.3016, 0.312, 0.351, 0.455, 0.689", \
            "0.3436, 0.354, 0.393, 0.497, 0.731", \
            "0.4636, 0.474, 0.513, 0.617, 0.851" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0667, 0.0891, 0.1731, 0.3971, 0.9011", \
            "0.067, 0.0894, 0.1734, 0.3974, 0.9014", \
            "0.0681, 0.0905, 0.1745, 0.3985, 0.9025", \
            "0.0716, 0.094, 0.178, 0.402, 0.906", \
            "0.0816, 0.104, 0.188, 0.412, 0.916" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05098, 0.06658, 0.12508, 0.28108, 0.63208", \
            "0.05122, 0.06682, 0.12532, 0.28132, 0.63232", \
            "0.0521, 0.0677, 0.1262, 0.2822, 0.6332", \
            "0.0549, 0.0705, 0.129, 0.285, 0.636", \
            "0.0629, 0.0785, 0.137, 0.293, 0.644" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        when : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.07134, 0.07142, 0.07172, 0.07252, 0.07432", \
            "0.0717, 0.07178, 0.07208, 0.07288, 0.07468", \
            "0.07302, 0.0731, 0.0734, 0.0742, 0.076", \
            "0.07722, 0.0773, 0.0776, 0.0784, 0.0802", \
            "0.08922, 0.0893, 0.0896, 0.0904, 0.0922" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05392, 0.05398, 0.0542, 0.0548, 0.05615", \
            "0.05421, 0.05427, 0.0545, 0.0551, 0.05645", \
            "0.05532, 0.05538, 0.0556, 0.0562, 0.05755", \
            "0.05881, 0.05887, 0.0591, 0.0597, 0.06105", \
            "0.06882, 0.06888, 0.0691, 0.0697, 0.07105" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        when : "!CLK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.14268, 0.14284, 0.14344, 0.14504, 0.14864", \
            "0.1434, 0.14356, 0.14416, 0.14576, 0.14936", \
            "0.14604, 0.1462, 0.1468, 0.1484, 0.152", \
            "0.15444, 0.1546, 0.1552, 0.1568, 0.1604", \
            "0.17844, 0.1786, 0.1792, 0.1808, 0.1844" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.10784, 0.10796, 0.1084, 0.1096, 0.1123", \
            "0.10842, 0.10854, 0.109, 0.1102, 0.1129", \
            "0.11064, 0.11076, 0.1112, 0.1124, 0.1151", \
            "0.11762, 0.11774, 0.1182, 0.1194, 0.1221", \
            "0.13764, 0.13776, 0.1382, 0.1394, 0.1421" \
          );
        }
      }
    }
  }
}
