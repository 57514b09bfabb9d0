/* ebhv_detff_cfi_1 only. The tables are from earlier characterisation runs, edited for these tests; the
   input-pin internal_power groups and their templates are those that ebhvdetgen.characterise wrote on main
   after b74bb21, with its settled energy windows. The group from CLK to Q when !CLK is the one when CLK with
   its entries doubled, so that a page that swaps the two edges shows. */
library (ebhv_slow_3p00V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3;
  nom_temperature : 125;
  operating_conditions (slow_3p00V_125C) {
    process : 1;
    voltage : 3;
    temperature : 125;
  }
  default_operating_conditions : slow_3p00V_125C;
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
    cell_leakage_power : 1333;
    leakage_power () {
      value : 694.4;
      when : "!CLK & !D & !Q";
    }
    leakage_power () {
      value : 1531.4;
      when : "!CLK & !D & Q";
    }
    leakage_power () {
      value : 1171.8;
      when : "!CLK & D & !Q";
    }
    leakage_power () {
      value : 1959.2;
      when : "!CLK & D & Q";
    }
    leakage_power () {
      value : 855.6;
      when : "CLK & !D & !Q";
    }
    leakage_power () {
      value : 1370.2;
      when : "CLK & !D & Q";
    }
    leakage_power () {
      value : 1264.8;
      when : "CLK & D & !Q";
    }
    leakage_power () {
      value : 1816.6;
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
      capacitance : 0.0071232;
      max_transition : 3;
      min_pulse_width_high : 0.315;
      min_pulse_width_low : 0.56;
      internal_power () {
        when : "!D&!Q";
        rise_power (clock_pin_energy_5) {
          index_1 ("0.02, 0.08, 0.3, 0.6, 1");
          values ("-0.00353498, -0.00501719, 0.00117567, 0.0148185, 0.035085");
        }
        fall_power (clock_pin_energy_5) {
          index_1 ("0.02, 0.08, 0.3, 0.6, 1");
          values ("0.0881066, 0.0866049, 0.093215, 0.106818, 0.126857");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (clock_pin_energy_5) {
          index_1 ("0.02, 0.08, 0.3, 0.6, 1");
          values ("-0.00270018, -0.00381661, 0.00285582, 0.0164286, 0.036378");
        }
        fall_power (clock_pin_energy_5) {
          index_1 ("0.02, 0.08, 0.3, 0.6, 1");
          values ("0.0913554, 0.0898225, 0.0968005, 0.110704, 0.130923");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0030528;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.3, 1.5");
          index_2 ("0.05, 0.3, 1.5");
          values ( \
            "0.18031, 0.17301, 0.13797", \
            "0.20586, 0.19856, 0.16352", \
            "0.3285, 0.3212, 0.28616" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.3, 1.5");
          index_2 ("0.05, 0.3, 1.5");
          values ( \
            "0.22192, 0.21462, 0.17958", \
            "0.25112, 0.24382, 0.20878", \
            "0.39128, 0.38398, 0.34894" \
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
            "0.01898, 0.03723, 0.12483", \
            "0.00803, 0.02628, 0.11388", \
            "-0.04453, -0.02628, 0.06132" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.3, 1.5");
          index_2 ("0.05, 0.3, 1.5");
          values ( \
            "-0.02993, -0.01168, 0.07592", \
            "-0.04453, -0.02628, 0.06132", \
            "-0.11461, -0.09636, -0.00876" \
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
            "0.26061, 0.25331, 0.21827", \
            "0.28616, 0.27886, 0.24382", \
            "0.4088, 0.4015, 0.36646" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.3, 1.5");
          index_2 ("0.05, 0.3, 1.5");
          values ( \
            "0.20586, 0.19856, 0.16352", \
            "0.23506, 0.22776, 0.19272", \
            "0.37522, 0.36792, 0.33288" \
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
            "-0.04818, -0.02993, 0.05767", \
            "-0.05913, -0.04088, 0.04672", \
            "-0.11169, -0.09344, -0.00584" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.3, 1.5");
          index_2 ("0.05, 0.3, 1.5");
          values ( \
            "-0.01241, 0.00584, 0.09344", \
            "-0.02701, -0.00876, 0.07884", \
            "-0.09709, -0.07884, 0.00876" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_pin_energy_3) {
          index_1 ("0.05, 0.3, 1.5");
          values ("-0.033534, -0.0174851, 0.0858577");
        }
        fall_power (data_pin_energy_3) {
          index_1 ("0.05, 0.3, 1.5");
          values ("0.0816094, 0.0924942, 0.178135");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_pin_energy_3) {
          index_1 ("0.05, 0.3, 1.5");
          values ("-0.0197361, -0.00481979, 0.0991636");
        }
        fall_power (data_pin_energy_3) {
          index_1 ("0.05, 0.3, 1.5");
          values ("0.0720729, 0.0828369, 0.167998");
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
            "0.47246, 0.49523, 0.58064, 0.8084, 1.32086", \
            "0.4799, 0.50268, 0.58809, 0.81585, 1.32831", \
            "0.5072, 0.52998, 0.61539, 0.84315, 1.35561", \
            "0.59407, 0.61685, 0.70226, 0.93002, 1.44248", \
            "0.84227, 0.86505, 0.95046, 1.17822, 1.69068" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.43823, 0.45342, 0.51036, 0.6622, 1.00384", \
            "0.44507, 0.46025, 0.51719, 0.66903, 1.01067", \
            "0.47012, 0.4853, 0.54224, 0.69408, 1.03572", \
            "0.54984, 0.56502, 0.62196, 0.7738, 1.11544", \
            "0.7776, 0.79278, 0.84972, 1.00156, 1.3432" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.09297, 0.12568, 0.24832, 0.57536, 1.3112", \
            "0.09332, 0.12603, 0.24867, 0.57571, 1.31155", \
            "0.09461, 0.12731, 0.24995, 0.57699, 1.31283", \
            "0.0987, 0.1314, 0.25404, 0.58108, 1.31692", \
            "0.11038, 0.14308, 0.26572, 0.59276, 1.3286" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.07732, 0.1001, 0.18551, 0.41327, 0.92573", \
            "0.07758, 0.10036, 0.18577, 0.41353, 0.92599", \
            "0.07855, 0.10132, 0.18673, 0.41449, 0.92695", \
            "0.08161, 0.10439, 0.1898, 0.41756, 0.93002", \
            "0.09037, 0.11315, 0.19856, 0.42632, 0.93878" \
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
            "0.50823, 0.531, 0.61641, 0.84417, 1.35663", \
            "0.51786, 0.54064, 0.62605, 0.85381, 1.36627", \
            "0.55319, 0.57597, 0.66138, 0.88914, 1.4016", \
            "0.66561, 0.68839, 0.7738, 1.00156, 1.51402", \
            "0.98681, 1.00959, 1.095, 1.32276, 1.83522" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.41581, 0.43099, 0.48793, 0.63977, 0.98141", \
            "0.42106, 0.43625, 0.49319, 0.64503, 0.98667", \
            "0.44034, 0.45552, 0.51246, 0.6643, 1.00594", \
            "0.50166, 0.51684, 0.57378, 0.72562, 1.06726", \
            "0.67686, 0.69204, 0.74898, 0.90082, 1.24246" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.09738, 0.13009, 0.25273, 0.57977, 1.31561", \
            "0.09782, 0.13052, 0.25316, 0.5802, 1.31604", \
            "0.09943, 0.13213, 0.25477, 0.58181, 1.31765", \
            "0.10454, 0.13724, 0.25988, 0.58692, 1.32276", \
            "0.11914, 0.15184, 0.27448, 0.60152, 1.33736" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.07443, 0.09721, 0.18262, 0.41038, 0.92284", \
            "0.07478, 0.09756, 0.18297, 0.41073, 0.92319", \
            "0.07607, 0.09884, 0.18425, 0.41201, 0.92447", \
            "0.08015, 0.10293, 0.18834, 0.4161, 0.92856", \
            "0.09183, 0.11461, 0.20002, 0.42778, 0.94024" \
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
            "0.05779, 0.05785, 0.05809, 0.05874, 0.0602", \
            "0.05808, 0.05814, 0.05838, 0.05903, 0.06049", \
            "0.05915, 0.05921, 0.05945, 0.0601, 0.06156", \
            "0.06255, 0.06261, 0.06286, 0.0635, 0.06496", \
            "0.07227, 0.07233, 0.07258, 0.07322, 0.07468" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04367, 0.04372, 0.0439, 0.04439, 0.04548", \
            "0.04391, 0.04396, 0.04415, 0.04463, 0.04572", \
            "0.04481, 0.04485, 0.04504, 0.04552, 0.04662", \
            "0.04764, 0.04769, 0.04787, 0.04836, 0.04945", \
            "0.05574, 0.05579, 0.05597, 0.05646, 0.05755" \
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
            "0.11558, 0.1157, 0.11618, 0.11748, 0.1204", \
            "0.11616, 0.11628, 0.11676, 0.11806, 0.12098", \
            "0.1183, 0.11842, 0.1189, 0.1202, 0.12312", \
            "0.1251, 0.12522, 0.12572, 0.127, 0.12992", \
            "0.14454, 0.14466, 0.14516, 0.14644, 0.14936" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.08734, 0.08744, 0.0878, 0.08878, 0.09096", \
            "0.08782, 0.08792, 0.0883, 0.08926, 0.09144", \
            "0.08962, 0.0897, 0.09008, 0.09104, 0.09324", \
            "0.09528, 0.09538, 0.09574, 0.09672, 0.0989", \
            "0.11148, 0.11158, 0.11194, 0.11292, 0.1151" \
          );
        }
      }
    }
  }
}
