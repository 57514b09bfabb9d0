# ebhv cell library and the ebhvdetgen generator

ebhv is a 3.3 V standard-cell family for IHP SG13G2 built only from the thick-oxide devices
sg13_hv_nmos and sg13_hv_pmos at a gate length of 0.45 um. It serves the 3.3 V bus domain of a
chip, where the 1.2 V sg13g2_stdcell library cannot. ebhvdetgen is the Python package that turns
one rule table (tech/sg13g2_hv.toml) and one CDL netlist per cell into every view of the cell.

## Set-up on a fresh machine

Two commands, from the repository root:

```
make        # builds every view into build/
make test   # runs the tests and the sign-off
```

`make` creates a Python 3.11 virtual environment in .venv with the packages of requirements.txt
(lclayout 0.0.18 pinned, klayout, pytest), lays out every cell, writes GDS and LEF, characterises
every cell with ngspice at the six sign-off corners and writes Liberty, Verilog and datasheets into
build/. `make views` copies the built LEF, Liberty, Verilog, datasheets and the layout-engine report
into lef/, lib/, verilog/, doc/cells/ and reports/ for committing. CI runs `.ci/run`, which installs
what it uses and calls `make test`.

The machine must provide:

| Tool | Used for |
|---|---|
| python3.11 | the generator and its tests |
| setarch (util-linux) | running lclayout with fixed addresses |
| the IHP SG13G2 kit under $PDK_ROOT/ihp-sg13g2 | layer table, DRC, LVS, device models |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, abutment, originality, logic and Liberty checks; `signoff extract` writes the netlists that are characterised |
| ngspice 45 with the kit's OSDI models | characterisation, the tie power-up bench, the constraint check and the cross-check decks |
| iverilog, yosys | reading the Verilog models in the tests, and the block's function test |
| openroad (with OpenSTA and OpenRCX) | placing, routing, extracting and timing the block blocks/shiftreg16 |

`signoff run signoff/ebhv.toml` is the sign-off of the library. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints at its end; nothing may be released while that list holds a row.

## Cells

| Cell | Function | Engine | Notes | Datasheet |
|---|---|---|---|---|
| ebhv_inv_1 | Y = !A | lclayout | Wn 0.80 um, Wp 1.80 um, 4 sites | doc/cells/ebhv_inv_1.md |
| ebhv_tie_1 | HI = 1, LO = 0 | lclayout | no gate on a rail, 6 sites | doc/cells/ebhv_tie_1.md |
| ebhv_detff_cfi_1 | Q = D on both CLK edges | klayout.db | common feedback inverter with three keepers, 23 devices, 32 sites (77.4 um2), CLK transition at most 1 ns | doc/cells/ebhv_detff_cfi_1.md |
| ebhv_tap_1 | none | klayout.db | substrate and NWell ties, also the row endcap, 2 sites | doc/cells/ebhv_tap_1.md |
| ebhv_fill_1 | none | klayout.db | row filler, no device, 1 site | doc/cells/ebhv_fill_1.md |
| ebhv_fill_4 | none | klayout.db | row filler, no device, 4 sites | doc/cells/ebhv_fill_4.md |

The engines are those of reports/layout_engines.md, written by the build. In ebhv_tie_1 a
diode-connected NMOS holds n1 near VSS, so MP0 pulls HI up with the first ramp of VDD and MN1
then holds LO low; MP1 closes the loop. benches/tie_powerup.sp ramps VDD from 0 over 10 us on the
netlist of `signoff extract`, and tests/test_tie_powerup.py requires HI within 10 % of VDD and LO
within 10 % of VSS halfway up the ramp and after it, at each of the six sign-off corners.

ebhv_detff_cfi_1 is the double-edge flip-flop of "Low Power and High Performance DETFF Using Common
Feedback Inverter Logic" (Section 2.2), with its own clock inverter and the node names of the paper
(a1, a2, b1, b2, x, fb). Three PMOS half-keepers of 0.30 um by 0.45 um (KA1, KA2 and KX) pull a1, a2
and x to VDD, gated by b1, b2 and fb, because the NMOS pass and feedback devices leave those nodes at a
degraded high and the inverters behind them would otherwise rest with both devices on while a bit is
held. doc/sizing.md gives the sizing and the figures of the benches, which `signoff run` runs at every
corner on the extracted netlist:

| Bench | Rows |
|---|---|
| benches/detff_cfi_write.sp (CLK and D ramps of 0.3 ns from 20 to 80 %, D from an ideal source) | write_cfi_margin, write_cfi_q, and the stretch row write_cfi_margin_fb |
| benches/detff_cfi_weakhigh.sp, run by ebhvdetgen.weakhigh | weak_high_margin on ebhv_detff_cfi_bare_1, weak_high_restored on ebhv_detff_cfi_1 |
| benches/retention.sp | retention_cfi |
| benches/detff_held.sp | held_state_power_cfi |

The retention bench writes each value twice (a falling and a rising edge) into one copy of the cell
per value, then stops CLK high for 10 ms and low for 10 ms. D equals Q at every edge and takes the
other value inside each hold. The figure is the largest distance of Q from its rail over both holds,
at most 0.1 V. The largest time step is 1 us, and the source breakpoints shorten it at every edge.
The fault cfi_cut_feedback (tests/faults/cfi_cut_feedback.patch) cuts I3's output from fb in the CDL
and the layout source, and `signoff run` requires it to fail retention_cfi, which it does at the two
125 C corners. In the patched drawing I3's drain column is a net of its own, and KX's gate takes fb from
the Metal2 through a via in the empty gate column 12.

The paper's topology without keepers is kept as a study variant, ebhv_detff_cfi_bare_1 in variants/.
The flip-flop's own layout script draws it with the keepers left out, into build/variants/, and it never
enters lib/, lef/ or the block. The build stops unless its CDL is the library cell's with exactly
MKA1, MKA2 and MKX left out (`base` and `without` in variants/variants.toml), and building the
library cell alone draws the variant again too. signoff/ebhv_bare.toml signs it off for drc, lvs, pex, lef and abutment
in the CI stage variants. The keepers pull their nodes to the rail within a few ns, so the weak-high
bench measures the degraded highs and the thresholds they face on this variant: ebhvdetgen.weakhigh
has signoff extract it from its own configuration and runs the bench on that netlist beside the
library's. tests/cases/weakhigh holds a copy with I3's PMOS widened to 1.80 um, which
tests/test_benches.py requires to miss weak_high_margin (0.475 V at slow_3p00V_m40C on the schematic).

The held-state bench has one copy of the cell for each of the eight stored states (CLK, D and Q, as
in the `when` strings of the Liberty leakage), each with its own VDD, VSS, CLK and D sources. Two
edges write the opposite value and then the stored one, D then takes the state's value, and CLK stays
at its last level for 10 ms. The figure is the largest power over the eight states at the end of the
hold, summed over the sources of each copy, and must be at most 10 nW. A copy whose Q did not hold
the opposite value before the last edge, or does not hold the stored value at the end, fails its
power measure and voids the run. The largest time step is 100 us. tests/test_hold_leakage.py runs
the same deck with our own ngspice runner at typ_3p30V_27C and typ_3p30V_125C, and requires the
Liberty leakage of every state within a factor of 1.35 of the bench. At typ_3p30V_125C it also
requires the state CLK = 1, D = 1, Q = 0 within a factor of 2 of VDD times the off currents of its
off devices, each taken from a DC run of a single device.

lclayout does not route the flip-flop, so the cell table pins it to its klayout.db drawing with
the reason. Its one Metal2 strip (the fb net) is an OBS in its LEF. The cell is meant to be
instantiated by hand: Yosys's dfflibmap reads clocked_on and not clocked_on_also, and the Liberty
marks it dont_use. Keep its CLK transition within 1 ns, because P1 and P3 conduct together while a
slower clock edge crosses the middle, and Q then depends on the history of x.

The fill cells carry the rails, ThickGateOx, NWell and pSD of the row over one or four sites and
hold no device, so a row stays clean across any gap. Their LEF class is CORE SPACER, and OpenROAD's
filler_placement closes every gap of the routed block with them.

The rest of the planned family (the two other double-edge flip-flops, ebhv_inv_4, ebhv_buf_2,
ebhv_mux2_1, ebhv_nand2_1) is listed in signoff/pending until it is built.

## Routed block

blocks/shiftreg16 is a 16-bit double-edge shift register in structural Verilog: sixteen
ebhv_detff_cfi_1 in a chain from sin to q[15], a clock tree of five ebhv_inv_1 written out in the
netlist, and an ebhv_tie_1 whose outputs hold the inputs of two spare inverters. `make block`
places and routes it with our own OpenROAD script blocks/shiftreg16/pnr.tcl, which sources the
three scripts of platform/ebhv and calls no resizer, tie repair or clock tree synthesis, because
OpenROAD-flow-scripts stops on a library without a buffer and rebuilds a written clock tree (design
review DR-13). Every gap is filled, and the script stops if a row does not start and end with
ebhv_tap_1, if two taps in a row stand more than `tap.max_spacing` apart, or if detailed routing
leaves a violation. After routing, check_antennas reads the gate and diffusion areas of the cell
LEFs, and any antenna violation stops the block, because the library has no diode cell to repair it
with. The router's seed is fixed; place_pins and global_placement take none.

| File | Contents |
|---|---|
| platform/ebhv/make_tracks.tcl | routing tracks of every layer, written by `python -m ebhvdetgen.platform` from the rule table |
| platform/ebhv/tapcell.tcl | taps and endcaps (both ebhv_tap_1), written the same way |
| platform/ebhv/pdn.tcl | Metal1 followpins on the rails, straps on TopMetal1 and TopMetal2 with pins at the die edge |
| blocks/shiftreg16/shiftreg16.v, .sdc | the block and its constraints (20 ns period, data on both edges) |
| blocks/shiftreg16/run | the stage: place and route, GDS, timing and the short report |

OpenROAD's tapcell places a checkerboard, with a tap every two `-distance` steps in a row, so
tapcell.tcl takes `-distance` as half of `tap.max_spacing` (36 um), snapped down to whole sites
(17.76 um). The kit's technology LEF gives the layers and vias; our site and cell LEFs follow it.
Each input pin of a cell LEF carries ANTENNAGATEAREA (W times L of the gates on its net, from the
CDL, under the kit's OXIDE1 model) and each pin on diffusion its ANTENNADIFFAREA, measured from the
layout and checked against the CDL.
blocks/shiftreg16/def2gds.py streams the routed DEF to build/block/6_final.gds through KLayout's
LEF/DEF reader with the kit's layer map, and takes every cell from its built GDS, so `signoff run`
routed sees the cells exactly as drawn. OpenRCX extracts build/block/6_final.spef with the kit's
IHP_rcx_patterns.rules, and OpenSTA times the block with it at the six sign-off corners.
ebhvdetgen.blockreport reads the DEF, the LEF sizes and OpenROAD's reports and writes
reports/block_shiftreg16.md (area, utilisation, wire length, the worst setup and hold slack by the
edge of clk that captures each path, and the pin nearest each Liberty slew and load limit). It stops
on a report it cannot read, on a negative slack, on a pin past its max_transition or
max_capacitance (a flip-flop's CLK transition must stay within 1 ns), and on a driver that has a
load and no parasitics from the SPEF.

The straps of pdn.tcl need a core at least three rows (12.4 um) high and 14.4 um wide.

The block is held to its netlist by two test files. tests/test_block_function.py shifts a 40-bit
pattern through the written Verilog and through the routed netlist with the cell models in Icarus,
on both edges, and compares every output bit with the pattern bit that entered one edge per stage
earlier. The fault tests/faults/shiftreg16_swap_d.patch swaps the D nets of two flip-flops, and
`signoff run` requires the function test to fail on it. The flip-flops store on both edges, so the
function cannot see a clock leaf moved or inverted. tests/test_block_netlist.py therefore compares
the written and the routed netlists pin by pin (every instance, pin and net, apart from taps, fills
and the supply pins) as well as counting instances by cell. The block stage records the hashes of
everything the block is made from in build/block/inputs.sha256, and the tests that read build/block
fail when any of those files has changed since.

## Layout

Each cell is tried in LibreCell's lclayout with a technology file that ebhvdetgen.lctech writes
from the rule table, and then finished by ebhvdetgen.postpass (ThickGateOx, NWell and pSD edges,
prBoundary, pin labels). Where lclayout fails, or where the cell table pins a cell to it with a
written reason, the cell is drawn by its klayout.db script cells/CELL_layout.py on the same rule
table. build/report.md names the engine of every cell and quotes lclayout's error where it fell
back; reports/layout_engines.md is its committed short form. Every cell with a klayout.db script
is also drawn that way into build/gds_fallback/, and `make test` runs `signoff run` drc, lvs and
abutment on those drawings too (`-D layouts=gds_fallback`), so the fallback stays ready for a cell
that lclayout stops routing.

lclayout 0.0.18 needed three adjustments, all made outside its code:

- It takes a device's channel type from the first letter of the model name, so it is given its
  own copy of the netlist with the models renamed nmos and pmos.
- Its notch filling stops with an error under klayout 0.30, so the technology file turns it off
  and the post-pass fills notches polygon by polygon.
- It walks sets in the order of Python's hashing of names and of object addresses, so it runs
  with PYTHONHASHSEED=0 and under `setarch -R`. Without them ebhv_tie_1 came out in one of two
  routings at random, and a four-finger inverter in a new routing on every run.

lclayout writes its placement file into the cell's run folder under build/run/. It is copied to
cells/CELL.placement.json only after lclayout exits 0 with its own LVS passing, and only from
`python -m ebhvdetgen build --write-placement`, which CI never runs. A committed placement that no
longer routes is retried once without it and reported as stale.

## Characterisation

ebhvdetgen.characterise runs `signoff extract` and simulates the netlists it writes
(build/extracted/CELL.spice) with the kit's cornerMOShv.lib at the six corners of
signoff/ebhv.limits.toml. It refuses a netlist older than its GDS. The index values, thresholds,
the settling time after each edge and the largest time step (5 ps) are in the `[characterise]`
table of tech/sg13g2_hv.toml.

| Figure | How it is measured |
|---|---|
| delay, output slew | 5 x 5 tables, input slew (20 to 80 %) by load, on a straight input ramp; delay at 50 %; an output that has not settled within 1 % of its rail stops the run |
| input capacitance | charge drawn from the input source over the whole edge, divided by VDD, at the middle table point |
| internal energy | VDD times the charge from VDD over the window, less the current held before the edge (up to the output's 50 % crossing) and at the window's end (after it), both read in the run, and for a rising output the load's C V^2; per output edge. The window ends 1.5 ns plus 40 ns per pF after the input ramp, and a run whose supply current still moves by more than 1 % of its peak over the last 0.2 ns stops the characterisation |
| leakage | power of all sources at the DC operating point of every input state, after checking that each output sits where the function puts it; below 1e-4 pW it is written as 0 |

The arcs of a cell come from its function in cells/cells.toml: every input that some state of the
other inputs makes the output follow. An arc that more than one such state sensitises (the select
of a multiplexer) is refused until each state gets its own timing group with its `when`, because
mixing states would pair one state's delay with another's slew and energy. A run whose operating
point needed ngspice's pseudo-transient fallback stops the characterisation. One ngspice
process runs the 25 points of one edge at one corner in its .control block, on one thread, in its
own folder under build/char/CELL/CORNER/. The processes run in a pool sized to the cores. ngspice
starts two OpenMP threads whatever OMP_NUM_THREADS says, and those threads spin when runs share the
cores, so every run folder's .spiceinit sets num_threads to 1. The point count and ngspice time of
each corner go to build/char/corners.tsv and into reports/ci_times.md.

A flip-flop has an ff group with clocked_on "CLK" and clocked_on_also "!CLK", rising_edge and
falling_edge arcs to Q (CLK transition by load, on their own index up to 1 ns), and setup and hold
on both edges in 3 x 3 tables (D transition by CLK transition, the CLK index also ending at 1 ns).
Each clock-to-Q run first writes the old value with the opposite clock edge, so that x starts from
the degraded level that a write leaves. Leakage of each stored state is the power after the state
has been held for 10 s from .ic, with its inputs still, because no DC operating point of this loop
could be trusted (doc/design_review.rst, R4-4).

A flip-flop's input edges that leave Q have internal_power on their own pin, in tables of one
index: CLK with D equal to Q, a group for each stored value (when D&Q and !D&!Q), and D at each
level of CLK (when CLK and !CLK), the larger of the two stored values. The energy from CLK to Q has
a group for each clock edge, told apart by CLK's level while Q moves (when CLK after a rising edge,
when !CLK after a falling one), because the falling edge draws about twice the rising one. The first move of the pin
in each run writes the level that the measured edge leaves. Behind a degraded high the held current
is a crowbar of microamps that decays over microseconds, so taking it off keeps that current out of
the edge energy. Liberty has no form for it, and the power bench below measures it.

Setup and hold runs start the same way, with Q on the other value and a first edge that writes the
old one. A run works when Q ends within 10 % of the target rail 2 ns after the edge and its 50 %
crossing comes at most 10 % later than in a reference run of the same table, where D moves 1.5 ns
away from the edge (as in a clock-to-Q run at the middle slews). A setup run keeps the clock edge of
its reference run, because clock to Q still drifts with the time since the last write. Each point is
a search of at most ten runs, seeded from its neighbour, that stops once its bracket is 3 ps wide,
and each table runs in one ngspice session. A bracket can stay wider where the ten runs end, and
build/char/characterise.log names the widest of each corner. Liberty takes the least passing value
plus one bracket width, so that another simulation with other time points still sees the cell work
at it.

A short CLK pulse after a long stable D can lose the bit with setup and hold met. The first edge of
the pulse stores D through one path, and the second comes before the node behind the other path's
pass device (a2 or a1) has charged, so it stores the old value back. Each flip-flop therefore has
min_pulse_width_high and min_pulse_width_low on its CLK pin. A pulse run starts from .ic with the
new value stored, a first CLK edge writes the old value, D moves to the new value, and 1 ns after
the D ramp one pulse follows, its width taken from 50 % to 50 %. A pulse shorter than its ramp is a
triangle that stops short of the rail. The pulse stores when Q ends within 10 % of the swing from
the new value 2 ns after it. Each search halves a bracket from 0.02 to 1.30 ns until it is 5 ps
wide, in at most ten runs at a 10 ps maximum step, and is made with both values of D at every CLK
slew of the clock-to-Q index (20 ps to 1 ns). The slews inside the range matter, because the least
storing width of a high pulse with D = 1 peaks there (0.165 ns at 0.5 to 0.7 ns against 0.155 ns at
both ends, typ_3p30V_27C, design review R8-1). One ngspice session serves each pulse level and D
value. Liberty takes the largest least storing width of the ten cases of a level, because every case
must store. A case that does not store at 1.30 ns, or a
bracket still wider than 5 ps after ten runs, stops the characterisation.

A case that already stores at 0.02 ns has no bracket and cannot set the value, and a level where
no case brackets stops the characterisation too. A high pulse with D = 0 at the 1 ns slew is such a
case at every corner. In a run at typ_3p30V_27C with a 20 ps pulse, CLK peaked at 1.67 V and clkb
stayed above 2.41 V, yet a2 fell from 2.73 V to 0.02 V through the NMOS of TG2 while P3 still joined
b2 to x, so Q took D. A 2 ps step gave the same brackets as 10 ps at typ_3p30V_27C, and a data lead of
30 ns in place of 1 ns moved no boundary by more than 2.5 ps.

## Own checks of the flip-flops

`signoff` does not simulate setup and hold of a cell with clocked_on_also, so
ebhvdetgen.constcheck does, with its own deck benches/detff_constraint.sp on the extracted netlist.
At the middle point of each of the eight setup and hold tables, at every corner, the cell must work
at the Liberty value and be disturbed with the value moved 30 % of its size toward failing, and at
least 10 ps. The floor exists because a value is known only to its bracket and the bracket added to
it, so 30 % of a hold near zero says nothing; reports/constcheck.md names the tables where it
applies. `python -m ebhvdetgen.constcheck --grid` checks every point of every table the same way. tests/faults/setup_short.py, applied to a copy of the Liberty, shortens one setup value by
30 %, and tests/test_constcheck.py requires the check to fail on it.

ebhvdetgen.pulsecheck checks the pulse widths the same way, with its own deck
benches/detff_pulse.sp, at typ_3p30V_27C. With both values of D at every CLK slew of the searches,
the cell must store at the Liberty min_pulse_width_high and min_pulse_width_low, and with each value
30 % short the worse case must lose the bit. It runs after the constraint check in the same stage of
`make test` (40 ngspice runs, a few seconds) and writes build/pulsecheck/report.md, a line for
each case.

benches/detff_power.sp clocks one ebhv_detff_cfi_1 at 1 MHz and one at 10 MHz, each from its own
supply, with D toggling at half the clock rate, and averages the supply power over two data
periods. Its post script, `python -m ebhvdetgen.power`, reads the corner's Liberty and predicts
the same power from the energies of the edges in the pattern, the load's C V^2 and the leakage of
the states held, and the row power_prediction of signoff/ebhv.toml holds the prediction within 15 %
of the bench. The datasheet gives the predicted energy of a clock period at 1, 10 and 100 MHz.
tests/test_clock_energy.py checks the CLK energy against C V^2 of clkb, worked out in closed form from
the extracted netlist and the kit's oxide and junction parameters.

reports/clk_energy.md sets our energy tables of ebhv_detff_cfi_1 against the energies that the arcs
check of `signoff` measures in its ngspice runs (design review DR-18). It lists every energy item of
the cell at each corner with both figures, their ratio (against both ends where signoff gives a range)
and the item's status, and then the CLK-to-Q ratio of each corner.
`python -m ebhvdetgen.energyratio build/signoff/ebhv/report.json --out reports/clk_energy.md` writes
it after a whole `signoff run signoff/ebhv.toml`, on the commit that was run, because the report names
the run by that commit (`--run` overrides it). The script runs no simulation, and it writes nothing
when an item is missing at one of the six corners or cannot be read. In the run at de4d4fd the ratio
is 1.00 to 1.01 wherever signoff picked the CLK-to-Q group when "CLK" or an input pin, and 1.53 to
1.56 where it picked when "!CLK". Its figure for that group equals our when "CLK" table within
0.1 %, so it simulates the rising CLK edge for both groups, and the row plan:case:clk_fall_energy
stays in signoff/pending. The power bench, which has both edges, holds the falling-edge tables at
every corner. tests/test_clock_to_q_energy.py also simulates all four CLK-to-Q energies a second
time with a deck of its own on the extracted netlist, at typ_3p30V_27C, 20 ps CLK slew and 1 fF,
and requires each within 5 % of its table. That is tight enough to catch a factor of 2 or the two
CLK edges swapped.

| CLK edge | Q edge | Second simulation (fJ) | Liberty (fJ) |
|---|---|---|---|
| rise | rise | 109.3 | 109.3 |
| rise | fall | 284.0 | 284.5 |
| fall | rise | 229.8 | 229.9 |
| fall | fall | 378.2 | 378.3 |

The deck writes the old value with one CLK edge, moves D, and measures the next edge with a straight
ramp of slew / 0.6 (the Liberty's 20 to 80 % thresholds, slew_derate 1). It integrates the VDD
charge from the edge to 2.5 ns after the ramp, takes off the held current read before the edge and
at the window's end, and for a rising Q the load's C V^2, as the characteriser does. A run in which
Q does not flip, the CLK slew is off by more than 1 %, or the supply current still moves by more
than 1 % of its peak over 0.2 ns at either end of the window fails. The test takes about 5 s.

ebhvdetgen.clocktoq picks the worst clock-to-Q of each CLK edge over the corners, over Q rising and
falling, at the middle table point, for the datasheet and the study. It then runs
benches/detff_clock_to_q.sp through `signoff sim` at that corner and requires each of the four
clock-to-Q arcs there within 10 % of its table. All three checks run in stages of `make test`.

Every flip-flop has `dont_use = true` in cells/cells.toml, which the cell table requires of the
kind flipflop, and the Liberty writer puts dont_use on it in every file.
`python -m ebhvdetgen.synthcheck LIB...` synthesises a posedge register with Yosys against each
file, in a run folder under build/synthcheck/ named after the file, and fails on any ebhv_detff
cell in the result. dfflibmap runs there with -map-only, because its legalisation stops Yosys when
the library offers no flip-flop it may use, and the register is then left as $_DFF_P_.
tests/test_synthcheck.py runs the check on the typical 27 C Liberty as liberty.load and the writer
remake it. The fault tests/faults/liberty_no_dont_use.patch removes dont_use from the writer and
must make that test fail.

The Liberty files build/lib/ebhv_CORNER.lib are whole libraries (units ns, pF, V, pW, energy in
pJ). The Verilog specify delays are the typical 27 C tables at their middle point. A flip-flop's
model stores x after a CLK pulse shorter than that Liberty's min_pulse_width_high or
min_pulse_width_low, compared in whole ps from $realtime, because Icarus ignores $width and Yosys's
read_verilog -specify refuses it. Yosys has no $realtime either, so that part sits inside `ifndef
SYNTHESIS` and Yosys reads the plain double-edge model. Each datasheet gives delay, slew, energy,
capacitance and leakage, and for a flip-flop its setup, hold and minimum CLK pulses, at the six
corners with the run that made them. tests/test_crosscheck.py runs benches/inv_crosscheck.sp, a
plain deck with .meas lines, at that point and compares its delays and rise energy with the
Verilog, the datasheet and the Liberty.

## Template

The row is 5.04 um high (12 Metal1 tracks of 0.42 um) on a 0.48 um site, with gates on a
0.96 um pitch. Every number lives in tech/sg13g2_hv.toml and is read through
ebhvdetgen/rules.py, which stops on a missing key, a garbled value, a value outside its range,
a value off the 0.005 um grid, or a combination that breaks the kit's well and implant rules.
The layer numbers are checked against the kit's KLayout layer properties on every build.

Cells are tapless. ebhv_tap_1 is placed at both ends of every row and at most 36 um apart inside
it. ThickGateOx, NWell and pSD reach past the cell box, so every gap in a row must be filled.

## Reports

| File | Contents | Written by |
|---|---|---|
| build/report.md | engine, reason, lclayout's error, size and time of every cell | `make` |
| doc/cells/CELL.md | datasheet with a picture of the layout, from the Liberty of the six corners | `make views`, from ebhvdetgen.datasheet |
| reports/layout_engines.md | the committed short form of build/report.md | `make views` |
| reports/ci_times.md | wall time of each CI stage against its budget, with the core count, the sign-off groups and the bench runs | scripts/ci_times.py in `.ci/run`, copied from build/ci_times.md |
| reports/constcheck.md | every setup and hold pair of the constraint check, with its clock-to-Q | ebhvdetgen.constcheck, copied from build/constcheck/report.md |
| reports/clk_energy.md | energy items of ebhv_detff_cfi_1 in sign-off's arcs check, with the ratio of our tables to its ngspice runs | ebhvdetgen.energyratio, from build/signoff/ebhv/report.json of a whole sign-off run |
| reports/block_shiftreg16.md | area, wire length and worst slacks of the routed block | ebhvdetgen.blockreport in `make block`, copied by `make views` |
| doc/design_review.rst | every failing case of the design reviews, its fix and its test | the project |

The budgets of scripts/ci_times.py are the lines of the plan's budget table: installs 2 minutes,
layout 2, characterisation 15, routed block 5, and 6 for the tests (3), the constraint check (2)
and the clock-to-Q check (1). The sign-off has 30 minutes, of which the stages that sign off the
fallback drawings and the variants without keepers take 2 each, and its groups have 5 (drawn
checks), 15 (re-simulation) and 25 (benches and faults) of signoff's own check time. The whole run
has 60 minutes. A CI stage or sign-off group over its budget fails `.ci/run` unless signoff/pending has a
`plan:time:STAGE` row for it (`plan:time:signoff_GROUP` for a group). The plan's line of one
flip-flop under 250 s of characterisation is not met yet: ebhv_detff_cfi_1 takes nearly all of the
stage's 791 s in the two-core CI run of 7efc816, and signoff/pending holds it as
`plan:case:characterisation_cost`.

## Packages

All Python packages come from the package index as pinned in requirements.txt.
