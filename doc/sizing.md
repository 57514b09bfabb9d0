# Sizing of the double-edge flip-flops

All three flip-flops of the family are sized by one rule, so that the study compares topologies and not sizing effort. Every gate is 0.45 um long, because lclayout draws one gate length. A weak device is a series stack of such gates and a strong one takes parallel fingers.

## The rule

- Every device is 0.30 um wide, except as below.
- The output inverter and the internal clock inverter are sized like ebhv_inv_1 (0.80 um NMOS, 1.80 um PMOS).
- Write ratio. A new value must overwrite the loop that holds the old one on both CLK edges, with data 0101 and 1010, at all six corners. The node just written through a TG must stay at least 0.5 V short of the threshold of the inverter it drives while the feedback device joins it to fb. This must hold as extracted and again with 2 fF added to x, a1 and a2. Feedback devices are weakened by stacking, or the data inverters strengthened, until it does.
- Degraded levels. An inverter whose input is reached through a single pass device keeps its threshold at least 0.5 V from the degraded level, measured 20 ns after the write, and its output within 0.15 V of the rail.

The write and weak-high figures come from our own benches, which `signoff run` runs at every corner on the extracted netlist:

| Bench | Figure | Limit | Row |
|---|---|---|---|
| benches/detff_cfi_write.sp | least distance of the written node's peak from the threshold (cfi_margin_v) | at least 0.5 V | write_cfi_margin |
| benches/detff_cfi_write.sp | Q's distance from the stored value's rail before the next edge (cfi_q_miss_v) | at most 0.3 V | write_cfi_q |
| benches/detff_cfi_write.sp | as cfi_margin_v, with 2 fF on fb instead (cfi_margin_fb_v) | at least 0.5 V, printed only | write_cfi_margin_fb |
| benches/detff_cfi_weakhigh.sp | least distance of a degraded high on x, a1 or a2 from the threshold it faces (cfi_margin_v) | at least 0.5 V | weak_high_margin |
| benches/detff_cfi_weakhigh.sp | largest distance from its rail of an inverter output behind a degraded high (cfi_restored_v) | at most 0.15 V | weak_high_restored |

The benches find each threshold from a slow ramp forced on the inverter's input, up and then down, and average the two crossings. tests/test_benches.py checks those thresholds against DC sweeps within 10 mV.

## ebhv_detff_cfi_1

At minimum size the cell cannot store a new value. At a rising edge TG1 closes and P2 joins a1 to fb, which still holds the value of the previous edge. fb's charge moves a1 past the threshold of I1 before x has turned, and the loop keeps the old value. The falling edge does the same to a2 through P4.

Stacking the feedback devices does not help, because the disturbance is charge sharing at the edge and not a fight between two drivers. In a pre-layout probe (a deck outside the repository, 1 fF on every inner node, slow corner at -40 C), P2 and P4 as stacks of two, three and four gates left the margin at -0.74, -0.72 and -1.23 V, and I3 as a stack of three at -0.78 V. What moved it was the size of the data inverters I1 and I2, whose gates load a1 and a2 and whose thresholds set how far the written node may move. We therefore strengthen the data path:

| Device | Role | Width (um) | Why |
|---|---|---|---|
| MCKN, MCKP | clock inverter | 0.80, 1.80 | sized like ebhv_inv_1 |
| MTG1N, MTG1P, MTG2N, MTG2P | TG1, TG2 | 0.50 each | more diffusion on a1 and a2 |
| MI1N, MI2N | I1, I2 NMOS | 0.80 | |
| MI1P0, MI1P1, MI2P0, MI2P1 | I1, I2 PMOS | 2 fingers of 1.80 | raises the threshold and the gate load on a1 and a2 |
| MP1, MP3 | pass devices to x | 1.10 | x turns sooner, and its degraded high rises sooner |
| MP2, MP4 | feedback pass devices | 0.30 | |
| MI3N, MI3P | shared feedback inverter I3 | 0.30, 0.30 | small drain on fb |
| MI4N, MI4P | output inverter I4 | 0.80, 1.80 | sized like ebhv_inv_1 |

This gives 20 transistors, two more than the plan's count, because I1 and I2 each have two PMOS fingers.

Raising the threshold of I1 and I2 costs margin against the degraded high on a1 and a2, so the two rules pull in opposite directions. The weak-high bench measures both nodes, and x, at every corner.

Note that wiring on fb lowers the write margin, while capacitance on a1, a2 and x raises it. In the probe above, 2 fF more on fb took the margin at the slow corner and 125 C from 0.76 to 0.57 V, and 5 fF took it to 0.33 V. The row write_cfi_margin_fb therefore prints the margin with 2 fF on fb. It gates nothing, because the plan's clause names x, a1 and a2.

### Figures

Extracted layout (`signoff run signoff/ebhv.toml` at b11c8c5, build from make at 41574b7). The wiring of the drawing adds 1.62 fF on a1, 2.15 fF on a2, 3.34 fF on x and 0.96 fF on fb.

| Row | Worst | Corner | Range over six corners |
|---|---|---|---|
| write_cfi_margin | 0.691 V | slow_3p00V_m40C | 0.691 to 0.871 V |
| write_cfi_q | 0.025 V | slow_3p00V_125C | 0.011 to 0.025 V |
| write_cfi_margin_fb | 0.471 V | slow_3p00V_m40C | 0.471 to 0.636 V, under 0.5 V at slow_3p00V_m40C only |
| weak_high_margin | 0.688 V | slow_3p00V_m40C | 0.688 to 0.910 V |
| weak_high_restored | 0.020 V | typ_3p30V_125C | 0.009 to 0.020 V |

The stretch row write_cfi_margin_fb misses by 29 mV at the slow corner and -40 C, and stays open in signoff/pending as plan:case:fb_wiring_margin.

Schematic, every device without junction areas and with no wiring (`signoff sim tests/cases/sizing/benches.toml write weakhigh --schematic` at 4afbd8f):

| Row | Worst | Corner | Range over six corners |
|---|---|---|---|
| write_cfi_margin | 0.993 V | slow_3p00V_125C | 0.993 to 1.188 V |
| write_cfi_q | 0.025 V | slow_3p00V_125C | 0.011 to 0.025 V |
| write_cfi_margin_fb | 0.728 V | slow_3p00V_125C | 0.728 to 0.918 V |
| weak_high_margin | 0.692 V | slow_3p00V_m40C | 0.692 to 0.925 V |
| weak_high_restored | 0.019 V | typ_3p30V_125C | 0.009 to 0.019 V |

Minimum sizing (tests/cases/sizing/ebhv_detff_cfi_1.cdl, every device 0.30 um, one PMOS in I1 and I2), same command with `-D schematics=tests/cases/sizing` at 4afbd8f: write_cfi_margin from -1.165 V (typ_3p30V_125C) to -0.790 V (slow_3p00V_m40C), and Q failed to take the new value at every corner (write_cfi_q 3.0 to 3.3 V).
