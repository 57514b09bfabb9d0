# Sizing of the double-edge flip-flops

All three flip-flops of the family are sized by one rule, so that the study compares topologies and not sizing effort. Every gate is 0.45 um long, because lclayout draws one gate length. A weak device is a series stack of such gates and a strong one takes parallel fingers.

## The rule

- Every device is 0.30 um wide, except as below.
- The output inverter and the internal clock inverter are sized like ebhv_inv_1 (0.80 um NMOS, 1.80 um PMOS).
- Write ratio. A new value must overwrite the loop that holds the old one on both CLK edges, with data 0101 and 1010, at all six corners. The node just written through a TG must stay at least 0.5 V short of the threshold of the inverter it drives while the feedback device joins it to fb. This must hold as extracted and again with 2 fF added to x, a1 and a2. Feedback devices are weakened by stacking, or the data inverters strengthened, until it does.
- Degraded levels. An inverter whose input is reached through a single pass device keeps its threshold at least 0.5 V from the degraded level, measured 20 ns after the write on the variant without keepers, and its output within 0.15 V of the rail on the library cell.
- Held levels. No inverter may rest with both of its devices on while a value is held. A node that holds a value through a single NMOS or PMOS gets a weak half-keeper to the rail that its degraded level falls short of, gated by the output of the inverter that the node drives. A keeper is 0.30 um wide and one gate long unless the write ratio asks for a stack.

The write and weak-high figures come from our own benches, which `signoff run` runs at every corner on the extracted netlist. The write bench drives CLK and D with ramps of 0.3 ns from 20 to 80 %, and D comes from an ideal source:

| Bench | Figure | Limit | Row |
|---|---|---|---|
| benches/detff_cfi_write.sp | least distance of the written node's peak from the threshold (cfi_margin_v) | at least 0.5 V | write_cfi_margin |
| benches/detff_cfi_write.sp | Q's distance from the stored value's rail before the next edge (cfi_q_miss_v) | at most 0.3 V | write_cfi_q |
| benches/detff_cfi_write.sp | as cfi_margin_v, with 2 fF on fb instead (cfi_margin_fb_v) | at least 0.5 V, printed only | write_cfi_margin_fb |
| benches/detff_cfi_weakhigh.sp | least distance of a degraded high on x, a1 or a2 from the threshold it faces, on ebhv_detff_cfi_bare_1 (cfi_margin_v) | at least 0.5 V | weak_high_margin |
| benches/detff_cfi_weakhigh.sp | largest distance from its rail of an inverter output behind a degraded high, on ebhv_detff_cfi_1 (cfi_restored_v) | at most 0.15 V | weak_high_restored |

The benches find each threshold from a slow ramp forced on the inverter's input, up and then down, and average the two crossings. tests/test_benches.py checks those thresholds against DC sweeps within 10 mV.

A keeper pulls its node to the rail within a few ns, so 20 ns after the write the weak-high bench would read the keeper's rail and not the pass device's level. The degraded highs and the thresholds they face are therefore measured on ebhv_detff_cfi_bare_1, the same drawing with the keepers left out, which signoff/ebhv_bare.toml signs off and ebhvdetgen.weakhigh extracts with `signoff extract`. I3 gates the keeper on x, so its threshold must be crossed by the pass device's own level, or KX never turns on. A copy of the variant with I3's PMOS at 1.80 um (tests/cases/weakhigh) misses weak_high_margin by 25 mV at slow_3p00V_m40C on the schematic, and tests/test_benches.py requires that miss.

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
| MKA1, MKA2, MKX | PMOS half-keepers on a1, a2 and x, gated by b1, b2 and fb | 0.30 each | minimum; see below |

This gives 23 transistors, five more than the plan's count before the held-level rule, because I1 and I2 each have two PMOS fingers and three keepers hold the degraded highs.

### Keepers

Without keepers the NMOS pass and feedback devices leave a1, a2 and x at VDD less a body-affected threshold (2.1 to 2.9 V in the weak-high bench), and I1, I2, I3 and I4 then rest with both devices on. The Liberty of main at 57f20f9, made without keepers, gave up to 9.75 uW for one stored state at typ_3p30V_125C. Each keeper is a PMOS from VDD to the node, gated by the output of the inverter that the node drives, so it turns on only once that inverter has switched and then pulls the node to the rail.

A keeper fights the TG or the pass device that writes the opposite value, so its width is bounded by the write ratio. Schematic write bench with all three keepers at one width (`signoff sim tests/cases/sizing/benches.toml write --schematic -D schematics=COPY` at 74796b1, the cell's CDL with the keeper widths edited in a copy outside the repository):

| Keeper width (um) | write_cfi_margin, worst | Corner | write_cfi_margin_fb, worst |
|---|---|---|---|
| none | 0.848 V | slow_3p00V_125C | 0.610 V |
| 0.30 | 0.922 V | slow_3p00V_125C | 0.718 V |
| 1.20 | 0.791 V | slow_3p00V_m40C | 0.604 V |
| 1.80 | -1.539 V, Q keeps the old value at three corners | typ_3p30V_m40C | -1.539 V |

The minimum keeper raises the margin, because its pull-up helps the written high, and leaves four times its width in hand before the write fails. It stays at one 0.45 um gate.

Raising the threshold of I1 and I2 costs margin against the degraded high on a1 and a2, so the two rules pull in opposite directions. The weak-high bench measures both nodes, and x, at every corner.

Note that wiring on fb lowers the write margin, while capacitance on a1, a2 and x raises it. In the probe above, 2 fF more on fb took the margin at the slow corner and 125 C from 0.76 to 0.57 V, and 5 fF took it to 0.33 V. The row write_cfi_margin_fb therefore prints the margin with 2 fF on fb. It gates nothing, because the plan's clause names x, a1 and a2.

### Figures

Extracted layout with keepers (`signoff sim signoff/ebhv.toml write` and `weakhigh` on the build of 7ad7078, whose drawing 74796b1 repeats). The weak-high margin is that of the variant without keepers, extracted from the same drawing. The drawing adds 1.62 fF of wiring on a1, 1.48 fF on a2, 3.55 fF on x and 1.42 fF on fb in the variant.

| Row | Worst | Corner | Range over six corners |
|---|---|---|---|
| write_cfi_margin | 0.583 V | slow_3p00V_m40C | 0.583 to 0.745 V |
| write_cfi_q | 0.2 uV | typ_3p30V_125C | under 1 uV at every corner |
| write_cfi_margin_fb | 0.414 V | slow_3p00V_m40C | 0.414 to 0.569 V, under 0.5 V at three corners |
| weak_high_margin (variant) | 0.541 V | slow_3p00V_125C | 0.541 to 0.673 V |
| weak_high_restored | 0.5 uV | typ_3p30V_125C | under 1 uV at every corner |

The write margin shrinks as the CLK edge slows: with a 1 ns CLK transition, write_cfi_margin fails its 0.5 V at slow_3p00V_m40C, although every edge still stores the right value (the write deck with its ramps lengthened, run outside the repository).

Extracted variant without keepers, in the write bench (the same deck as the run above, with the library cell's netlist replaced by the `signoff extract` netlist of ebhv_detff_cfi_bare_1, run outside the repository):

| Row | Worst | Corner | Range over six corners |
|---|---|---|---|
| write_cfi_margin | 0.509 V | slow_3p00V_125C | 0.509 to 0.613 V |
| write_cfi_q | 0.025 V | slow_3p00V_125C | 0.011 to 0.025 V |
| write_cfi_margin_fb | 0.307 V | slow_3p00V_125C | 0.307 to 0.398 V |

The keepers raise the extracted write margin at every corner, by 0.04 to 0.15 V. In the earlier 13-column drawing without keepers (build of 41574b7) the write margin was 0.691 V and the weak-high margin 0.688 V, both at slow_3p00V_m40C. That drawing ran a2 on a track beside the inverted clock, whose coupling (0.90 fF against 0.39 fF now) lifted a2 at the falling edge, and its fb strip was shorter (0.96 fF against 1.42 fF). Both margins still pass, with 83 mV and 41 mV in hand at their worst corners.

The stretch row write_cfi_margin_fb misses at three corners, and stays open in signoff/pending as plan:case:fb_wiring_margin.

Schematic, every device without junction areas and with no wiring (`signoff sim tests/cases/sizing/benches.toml write weakhigh --schematic` at 74796b1):

| Row | Worst | Corner | Range over six corners |
|---|---|---|---|
| write_cfi_margin | 0.922 V | slow_3p00V_125C | 0.922 to 1.036 V |
| write_cfi_margin_fb | 0.718 V | slow_3p00V_m40C | 0.718 to 0.852 V |
| weak_high_margin (variant) | 0.692 V | slow_3p00V_m40C | 0.692 to 0.922 V |
| weak_high_restored | 0.5 uV | typ_3p30V_125C | under 1 uV at every corner |

Minimum sizing (tests/cases/sizing/ebhv_detff_cfi_1.cdl, every device 0.30 um, one PMOS in I1 and I2, no keepers), same command with `-D schematics=tests/cases/sizing` at 4afbd8f: write_cfi_margin from -1.165 V (typ_3p30V_125C) to -0.790 V (slow_3p00V_m40C), and Q failed to take the new value at every corner (write_cfi_q 3.0 to 3.3 V).
