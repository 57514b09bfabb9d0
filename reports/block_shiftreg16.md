# Routed block shiftreg16

shiftreg16 is the 16-bit double-edge shift register of blocks/shiftreg16, placed and routed by blocks/shiftreg16/run (`make block`) with the OpenROAD script pnr.tcl and the platform platform/ebhv, without resizing or clock tree synthesis. All figures are from make at 572bcfd, read from the files in build/block.

## Area and wiring

| Figure | Value |
|---|---|
| Die | 74.88 x 40.32 um, 3019.2 um2 |
| Core | 6 rows, 1945.0 um2 |
| Cell area | 1437.0 um2, of which taps and endcaps 116.1 um2 |
| Utilisation | 73.9 % of the core, taps counted |
| Fill | 508.0 um2 |
| Wire length, detailed route | 937.9 um |

| Cell | Instances | Area (um2) |
|---|---|---|
| ebhv_detff_cfi_1 | 16 | 1238.63 |
| ebhv_fill_1 | 30 | 72.58 |
| ebhv_fill_4 | 45 | 435.46 |
| ebhv_inv_1 | 7 | 67.74 |
| ebhv_tap_1 | 24 | 116.12 |
| ebhv_tie_1 | 1 | 14.52 |

| Layer | Wire length (um) |
|---|---|
| Metal2 | 447.48 |
| Metal3 | 434.58 |
| Metal4 | 55.86 |

## Timing

OpenSTA (in OpenROAD) times the routed block at the SDC's period of 20 ns with the SPEF that OpenRCX extracted with the kit's nominal rules. Every corner uses that one extraction. A path is listed under the edge of clk that captures it, so a setup path between flip-flops, which spans half a period, stands under the edge opposite its launch, and a hold path under its launch edge.

| Corner | Check | Capture edge | Worst slack (ns) | Startpoint | Endpoint |
|---|---|---|---|---|---|
| typ_3p30V_m40C | setup | rise | 7.1236 | u_bit0 | q[0] |
| typ_3p30V_m40C | setup | fall | 7.1447 | u_bit5 | q[5] |
| typ_3p30V_m40C | hold | rise | 0.2631 | u_bit11 | u_bit12 |
| typ_3p30V_m40C | hold | fall | 0.3803 | u_bit11 | u_bit12 |
| typ_3p30V_27C | setup | rise | 7.0167 | u_bit0 | q[0] |
| typ_3p30V_27C | setup | fall | 7.0322 | u_bit5 | q[5] |
| typ_3p30V_27C | hold | rise | 0.2816 | u_bit11 | u_bit12 |
| typ_3p30V_27C | hold | fall | 0.4514 | u_bit11 | u_bit12 |
| typ_3p30V_125C | setup | rise | 6.8334 | u_bit0 | q[0] |
| typ_3p30V_125C | setup | fall | 6.8432 | u_bit5 | q[5] |
| typ_3p30V_125C | hold | rise | 0.2704 | u_bit11 | u_bit12 |
| typ_3p30V_125C | hold | fall | 0.5566 | u_bit11 | u_bit12 |
| slow_3p00V_m40C | setup | rise | 6.9064 | u_bit0 | q[0] |
| slow_3p00V_m40C | setup | fall | 6.9035 | u_bit5 | q[5] |
| slow_3p00V_m40C | hold | rise | 0.3401 | u_bit11 | u_bit12 |
| slow_3p00V_m40C | hold | fall | 0.4920 | u_bit11 | u_bit12 |
| slow_3p00V_27C | setup | rise | 6.7712 | u_bit0 | q[0] |
| slow_3p00V_27C | setup | fall | 6.7592 | u_bit5 | q[5] |
| slow_3p00V_27C | hold | rise | 0.3498 | u_bit11 | u_bit12 |
| slow_3p00V_27C | hold | fall | 0.5690 | u_bit11 | u_bit12 |
| slow_3p00V_125C | setup | rise | 6.5422 | u_bit0 | q[0] |
| slow_3p00V_125C | setup | fall | 6.5269 | u_bit5 | q[5] |
| slow_3p00V_125C | hold | rise | 0.3252 | u_bit11 | u_bit12 |
| slow_3p00V_125C | hold | fall | 0.6934 | u_bit11 | u_bit12 |

The pin of least slack against each Liberty limit (max_transition on inputs, max_capacitance on outputs):

| Corner | Limit | Pin | Limit value | Value | Slack |
|---|---|---|---|---|---|
| typ_3p30V_m40C | max slew | u_bit5/CLK | 1.0000 ns | 0.3127 ns | 0.6873 ns |
| typ_3p30V_m40C | max capacitance | u_clk_leaf1/Y | 0.1500 pF | 0.0545 pF | 0.0955 pF |
| typ_3p30V_27C | max slew | u_bit5/CLK | 1.0000 ns | 0.3552 ns | 0.6448 ns |
| typ_3p30V_27C | max capacitance | u_clk_leaf1/Y | 0.1500 pF | 0.0545 pF | 0.0955 pF |
| typ_3p30V_125C | max slew | u_bit5/CLK | 1.0000 ns | 0.4244 ns | 0.5756 ns |
| typ_3p30V_125C | max capacitance | u_clk_leaf1/Y | 0.1500 pF | 0.0548 pF | 0.0952 pF |
| slow_3p00V_m40C | max slew | u_bit5/CLK | 1.0000 ns | 0.4026 ns | 0.5974 ns |
| slow_3p00V_m40C | max capacitance | u_clk_leaf1/Y | 0.1500 pF | 0.0526 pF | 0.0974 pF |
| slow_3p00V_27C | max slew | u_bit5/CLK | 1.0000 ns | 0.4550 ns | 0.5450 ns |
| slow_3p00V_27C | max capacitance | u_clk_leaf1/Y | 0.1500 pF | 0.0527 pF | 0.0973 pF |
| slow_3p00V_125C | max slew | u_bit5/CLK | 1.0000 ns | 0.5388 ns | 0.4612 ns |
| slow_3p00V_125C | max capacitance | u_clk_leaf1/Y | 0.1500 pF | 0.0530 pF | 0.0970 pF |

Drivers without parasitics: u_spare_inv0/Y, u_spare_inv1/Y. Each drives a net with no load.
