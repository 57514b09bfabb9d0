# Routed block shiftreg16

shiftreg16 is the 16-bit double-edge shift register of blocks/shiftreg16, placed and routed by blocks/shiftreg16/run (`make block`) with the OpenROAD script pnr.tcl and the platform platform/ebhv, without resizing or clock tree synthesis. All figures are from make at e6af548, read from the files in build/block.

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

OpenSTA (in OpenROAD) times the routed block at the SDC's period of 20 ns with the SPEF that OpenRCX extracted with the kit's rules. Both corners use that one extraction. A path is listed under the edge of clk that captures it, so a setup path between flip-flops, which spans half a period, stands under the edge opposite its launch, and a hold path under its launch edge.

| Corner | Check | Capture edge | Worst slack (ns) | Startpoint | Endpoint |
|---|---|---|---|---|---|
| typ_3p30V_27C | setup | rise | 6.9592 | u_bit12 | q[12] |
| typ_3p30V_27C | setup | fall | 6.9767 | u_bit6 | q[6] |
| typ_3p30V_27C | hold | rise | 0.2682 | u_bit11 | u_bit12 |
| typ_3p30V_27C | hold | fall | 0.3859 | u_bit11 | u_bit12 |
| slow_3p00V_27C | setup | rise | 6.6508 | u_bit12 | q[12] |
| slow_3p00V_27C | setup | fall | 6.6508 | u_bit6 | q[6] |
| slow_3p00V_27C | hold | rise | 0.3468 | u_bit11 | u_bit12 |
| slow_3p00V_27C | hold | fall | 0.4831 | u_bit11 | u_bit12 |
