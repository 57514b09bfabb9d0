# Routed block shiftreg16

shiftreg16 is the 16-bit double-edge shift register of blocks/shiftreg16, placed and routed by blocks/shiftreg16/run (`make block`) with the OpenROAD script pnr.tcl and the platform platform/ebhv, without resizing or clock tree synthesis. All figures are from make at bad634a, read from the files in build/block.

## Area and wiring

| Figure | Value |
|---|---|
| Die | 74.88 x 40.32 um, 3019.2 um2 |
| Core | 6 rows, 1945.0 um2 |
| Cell area | 1282.2 um2, of which taps and endcaps 116.1 um2 |
| Utilisation | 65.9 % of the core, taps counted |
| Fill | 662.9 um2 |
| Wire length, detailed route | 893.5 um |

| Cell | Instances | Area (um2) |
|---|---|---|
| ebhv_detff_cfi_1 | 16 | 1083.80 |
| ebhv_fill_1 | 34 | 82.25 |
| ebhv_fill_4 | 60 | 580.61 |
| ebhv_inv_1 | 7 | 67.74 |
| ebhv_tap_1 | 24 | 116.12 |
| ebhv_tie_1 | 1 | 14.52 |

| Layer | Wire length (um) |
|---|---|
| Metal2 | 490.26 |
| Metal3 | 365.40 |
| Metal4 | 37.80 |

## Timing

OpenSTA (in OpenROAD) times the routed block at the SDC's period of 20 ns with the SPEF that OpenRCX extracted with the kit's nominal rules. Every corner uses that one extraction. A path is listed under the edge of clk that captures it, so a setup path between flip-flops, which spans half a period, stands under the edge opposite its launch, and a hold path under its launch edge.

| Corner | Check | Capture edge | Worst slack (ns) | Startpoint | Endpoint |
|---|---|---|---|---|---|
| typ_3p30V_m40C | setup | rise | 7.0823 | u_bit12 | q[12] |
| typ_3p30V_m40C | setup | fall | 7.1067 | u_bit6 | q[6] |
| typ_3p30V_m40C | hold | rise | 0.2249 | u_bit11 | u_bit12 |
| typ_3p30V_m40C | hold | fall | 0.3264 | u_bit11 | u_bit12 |
| typ_3p30V_27C | setup | rise | 6.9591 | u_bit12 | q[12] |
| typ_3p30V_27C | setup | fall | 6.9767 | u_bit6 | q[6] |
| typ_3p30V_27C | hold | rise | 0.2682 | u_bit11 | u_bit12 |
| typ_3p30V_27C | hold | fall | 0.3860 | u_bit11 | u_bit12 |
| typ_3p30V_125C | setup | rise | 6.7491 | u_bit12 | q[12] |
| typ_3p30V_125C | setup | fall | 6.7608 | u_bit6 | q[6] |
| typ_3p30V_125C | hold | rise | 0.3331 | u_bit11 | u_bit12 |
| typ_3p30V_125C | hold | fall | 0.4739 | u_bit11 | u_bit12 |
| slow_3p00V_m40C | setup | rise | 6.8154 | u_bit12 | q[12] |
| slow_3p00V_m40C | setup | fall | 6.8231 | u_bit6 | q[6] |
| slow_3p00V_m40C | hold | rise | 0.2895 | u_bit11 | u_bit12 |
| slow_3p00V_m40C | hold | fall | 0.4202 | u_bit11 | u_bit12 |
| slow_3p00V_27C | setup | rise | 6.6507 | u_bit12 | q[12] |
| slow_3p00V_27C | setup | fall | 6.6508 | u_bit6 | q[6] |
| slow_3p00V_27C | hold | rise | 0.3468 | u_bit11 | u_bit12 |
| slow_3p00V_27C | hold | fall | 0.4831 | u_bit11 | u_bit12 |
| slow_3p00V_125C | setup | rise | 6.3772 | u_bit12 | q[12] |
| slow_3p00V_125C | setup | fall | 6.3731 | u_bit0 | q[0] |
| slow_3p00V_125C | hold | rise | 0.4363 | u_bit11 | u_bit12 |
| slow_3p00V_125C | hold | fall | 0.5834 | u_bit11 | u_bit12 |

The pin of least slack against each Liberty limit (max_transition on inputs, max_capacitance on outputs):

| Corner | Limit | Pin | Limit value | Value | Slack |
|---|---|---|---|---|---|
| typ_3p30V_m40C | max slew | u_bit6/CLK | 1.0000 ns | 0.3038 ns | 0.6962 ns |
| typ_3p30V_m40C | max capacitance | u_clk_leaf1/Y | 0.1500 pF | 0.0528 pF | 0.0972 pF |
| typ_3p30V_27C | max slew | u_bit6/CLK | 1.0000 ns | 0.3453 ns | 0.6547 ns |
| typ_3p30V_27C | max capacitance | u_clk_leaf1/Y | 0.1500 pF | 0.0529 pF | 0.0971 pF |
| typ_3p30V_125C | max slew | u_bit6/CLK | 1.0000 ns | 0.4129 ns | 0.5871 ns |
| typ_3p30V_125C | max capacitance | u_clk_leaf1/Y | 0.1500 pF | 0.0531 pF | 0.0969 pF |
| slow_3p00V_m40C | max slew | u_bit6/CLK | 1.0000 ns | 0.3896 ns | 0.6104 ns |
| slow_3p00V_m40C | max capacitance | u_clk_leaf1/Y | 0.1500 pF | 0.0509 pF | 0.0991 pF |
| slow_3p00V_27C | max slew | u_bit6/CLK | 1.0000 ns | 0.4406 ns | 0.5594 ns |
| slow_3p00V_27C | max capacitance | u_clk_leaf1/Y | 0.1500 pF | 0.0510 pF | 0.0990 pF |
| slow_3p00V_125C | max slew | u_bit6/CLK | 1.0000 ns | 0.5224 ns | 0.4776 ns |
| slow_3p00V_125C | max capacitance | u_clk_leaf1/Y | 0.1500 pF | 0.0512 pF | 0.0988 pF |

Drivers without parasitics: u_spare_inv0/Y, u_spare_inv1/Y. Each drives a net with no load.
