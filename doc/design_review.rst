Design review
=============

This table carries every failing case found in the review of the plan, and the cases of the
second review, with the fix taken and the test or run that covers it. Where the part is not built
yet, the row names the step of the plan that will build it, and signoff/pending holds a row for
it until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR-1
     - OpenROAD's tapcell places a checkerboard, so -distance 36 leaves inner rows with a tap
       every 72 um and no tie in the first 36 um of a row; an NMOS near a row end lies about
       32 um from a tie, past LU.b (20 um).
     - serious
     - ebhv_tap_1 is also the endcap (``tap`` and ``endcap`` in signoff/ebhv.toml). The rule
       table holds the 36 um tap spacing (``tap.max_spacing``), and ebhvdetgen.platform writes
       platform/ebhv/tapcell.tcl with -distance at half of it, snapped down to whole sites
       (17.76 um). blocks/shiftreg16/pnr.tcl stops if a row does not start and end with the tap
       or if two taps in a row stand more than 36 um apart (35.52 um at most in shiftreg16).
     - tests/test_platform.py (the derivation at the limit and just past it). ``signoff run
       --only routed`` on the build of e6af548: the kit deck ran LU.b (front) and LU.a, LU.c,
       LU.c1, LU.d and LU.d1 (extra) on the routed block with no marker. With the inner taps
       replaced by fill in a copy of the block's GDS, the same decks gave 18 LU.b and 33 LU.a
       markers, so the rules do see a missing tap.
   * - DR-2
     - The crowbar current behind a degraded high decays over microseconds, so Liberty leakage
       sampled at 20 ns differs from a DC re-simulation by about 70 times.
     - serious
     - Liberty leakage is the DC operating point of each state. ebhvdetgen.characterise does this
       for every input state of the combinational cells. For a flip-flop each stored state starts
       from .ic at its logic levels and is held with its inputs still for ``leakage_hold`` (10 s),
       and the power is read at the end (R4-4). The crowbar goes to the study as energy per cycle.
     - ``arcs`` leakage items of ebhv_inv_1 and ebhv_detff_cfi_1 pass at all six corners, within
       1 % of signoff's DC point where it holds the state. With the keepers of DR-17,
       tests/test_hold_leakage.py holds every state's Liberty leakage within a factor of 1.35 of
       a 10 ms hold after a real write at typ_3p30V_27C and typ_3p30V_125C.
   * - DR-3
     - lclayout stores each placement before routing it, so a failed run leaves an unroutable
       placement that the next run reloads as its only candidate.
     - serious
     - ebhvdetgen.lclayout_engine points lclayout's placement file into the cell's run folder
       under build/run/ and copies it to cells/ only after lclayout exits 0 with its own LVS
       passing, and only when asked to (never in CI). A committed placement that fails is retried
       once without it and reported as stale.
     - tests/test_lclayout_engine.py with the cases in tests/cases/lclayout/: an unroutable
       technology leaves no placement file and quotes lclayout's error; a stale placement is
       retried.
   * - DR-4
     - Tying D and CLK with two ideal drivers stops ngspice, and a resistor or a layout-only tie
       is missed or fails LVS instead of logic.
     - moderate
     - The fault patch will move every internal D connection of ebhv_detff_ptfb_1 onto CLK in the
       CDL and the layout source alike.
     - Not built yet: the ebhv_detff_ptfb_1 step. The fault must fail ``logic`` with no ngspice
       error while ``lvs`` passes. Row ``plan:fault:ptfb_d_on_clk``.
   * - DR-5
     - 5 x 5 constraint tables with about 10 search steps come to roughly 38,000 transients per
       run, about an hour on two cores.
     - moderate
     - Constraint tables are 3 x 3 (``constraint_slews`` in the rule table) and a search takes at
       most ``constraint_steps`` (6). The characteriser logs the point count of each corner. The
       constraint search itself comes with the first flip-flop.
     - reports/ci_times.md carries the characterisation line and the points and ngspice time of
       each corner. ebhv_detff_cfi_1 takes 540 points a corner, 432 of them in the eight
       constraint searches, where every search used all six steps.
   * - DR-6
     - A minimum-size ebhv_detff_cfi_1 cannot write: at the falling edge the NMOS feedback device
       pulls a2 from 0 to 1.96 V against a threshold of 1.24 V, and 1.5 to 2 fF of wiring flips
       the outcome.
     - serious
     - The sizing rule gains a write-ratio clause: stacked feedback devices or stronger data
       inverters until the write wins by 0.5 V, also with 2 fF added to x, a1 and a2.
     - benches/detff_cfi_write.sp, rows write_cfi_margin and write_cfi_q at all six corners on the
       extracted netlist, and ``logic`` of ebhv_detff_cfi_1. doc/sizing.md gives the sizes and
       figures. tests/test_benches.py runs the bench on the minimum sizing, which must lose.
   * - DR-7
     - The PMOS feedback devices of ebhv_detff_ptfb_1 leave a low of 1.27 V, and one finger of
       the PMOS band gives a threshold of 1.59 V where 1.78 V is needed.
     - serious
     - The rule allows parallel fingers and series stacks (``device.max_fingers`` in the rule
       table) and measures the degraded level 20 ns after the write.
     - Not built yet: the ebhv_detff_ptfb_1 step. A degraded-level bench at every corner and the
       study's area table.
   * - DR-8
     - At 10 MHz the crowbar is about 8 times the clock power, so the halved clock power of the
       common-feedback design cannot show.
     - serious
     - The study reports the crowbar as its own component at 1, 10 and 100 MHz and carries a
       level-restorer variant. The clocked power bench now measures it against the Liberty
       prediction (DR-14).
     - ``signoff run`` spec on the build of make at bad634a: 9.94 uW at 1 MHz and 14.1 uW at 10 MHz at
       typ_3p30V_27C, where Liberty predicts 0.57 and 3.45 uW. tests/test_clock_energy.py holds
       the CLK energy of a cycle within 0.7 to 1.4 times C V^2 of clkb. Not built yet: the
       study's table of power by component.
   * - DR-9
     - A retention transient at ngspice's default step costs close to an hour, and sign-off's own
       re-simulation had no budget line.
     - moderate
     - Every characterisation deck sets its maximum step from the rule table (``max_step``, 5 ps;
       ``constraint_max_step``, 10 ps, for setup and hold runs), and benches/retention.sp sets
       1 us. CI records each stage's wall time against its budget, each of the plan's three
       sign-off groups from signoff's report, and the ngspice time of every bench, and a stage or
       group over budget fails CI unless it has a ``plan:time`` row in signoff/pending.
     - scripts/ci_times.py with tests/test_ci_times.py; reports/ci_times.md.
   * - DR-10
     - The retention bench took CLK low with D opposite to Q, which stores D on a double-edge
       flip-flop, so a correct cell fails.
     - serious
     - D equals Q at every clock edge and takes the opposite value only inside each hold.
     - benches/retention.sp, spec row retention_cfi, which the intact cell meets at all six
       corners (0.016 to 0.024 V in a ``signoff sim`` of each corner), and the fault
       cfi_cut_feedback fails at the two 125 C corners (3.08 and 3.38 V). The rows of the two
       other flip-flops stay in signoff/pending until they are built.
   * - DR-11
     - With Metal2 at offset 0.24 um the gates of lclayout lie off its routing grid and no pin
       crosses a Metal2 track.
     - serious
     - Metal2 tracks lie on the site boundaries (offset 0), and rules.py refuses a table where
       they do not. Every pin is a Metal1 strip at least 0.21 um wide on a multiple of 0.48 um.
     - tests/test_lclayout_engine.py runs lclayout on ebhv_inv_1 with the generated technology
       file and needs exit 0 with lclayout's own LVS passing; reports/layout_engines.md shows
       ebhv_inv_1 and ebhv_tie_1 made by lclayout. tests/test_lef.py checks a Via1 landing on a
       Metal2 track for every pin of every built LEF. detailed_route of shiftreg16 in ``make block``
       finds an access point for every cell pin (#stdCellPinNoAp = 0 in build/block/pnr.log).
   * - DR-12
     - A minimum Metal1 wire on track 1 or 11 lies 0.12 um from a rail, under M1.b and M1.e.
     - moderate
     - Tracks 1 and 11 are blocked in the rule table. The klayout.db drawing keeps every contact
       column far enough from the rails for a signal wire's end cap to hold M1.e.
     - tests/test_rules.py checks every signal track against the rails; ``signoff run`` drc and
       abutment on the three cells.

Plan review, turn 2
-------------------

After the first cells landed, the plan moved the routed block ahead and added the flip-flops' use
in synthesis, their pulse widths and the crowbar energy to the characterisation. A fresh reviewer
of the plan ran short OpenROAD, OpenSTA, Yosys and Icarus probes. The findings and fixes are those
of the plan's own review. The rows below give how this project covers them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR-13
     - OpenROAD-flow-scripts stops with RSZ-0022 on a library without a buffer, and with one it
       removes the written clock buffers and rebuilds the clock tree, so the routed block is not
       the written Verilog.
     - serious
     - blocks/shiftreg16/pnr.tcl is our own script. It sources the platform's make_tracks.tcl,
       tapcell.tcl and pdn.tcl and calls no resizer, tie repair or clock tree synthesis.
     - tests/test_block_netlist.py counts instances by cell in the written and the routed netlist
       (equal apart from taps and fills); tests/test_block_function.py shifts a pattern through
       the routed netlist; ``signoff run`` routed passes on the build of e6af548.
   * - DR-14
     - CLK-edge energy integrated over a long window holds crowbar current, so sign-off's energy
       comparison fails or the figure is right only near one clock rate.
     - serious
     - Liberty energy stays on the settled window that ``arcs`` repeats, and a clocked bench at 1
       and 10 MHz holds the Liberty prediction within 15 % (row power_prediction).
     - ``arcs`` energy items of ebhv_detff_cfi_1 pass. Without keepers the row missed (R2-3).
       With them it is met at every corner, 0.71 to 1.30 % (``signoff run`` at de4d4fd on the
       build of make at 572bcfd).
   * - DR-15
     - Icarus ignores timing checks, so a $width check lets a 0.1 ns CLK pulse store D with no
       message, and Yosys's read_verilog -specify stops on $width.
     - moderate
     - Pulse widths go into Liberty, where OpenSTA checks them, and the model gives x after a
       short pulse in plain behavioural code.
     - tests/test_verilog.py: Icarus gives x after a high or low pulse 30 % short and D after one
       at the value, and Yosys reads the model with and without -specify. ``signoff run --only
       liberty,logic`` passed on a copy of the tree whose Liberty files held the measured widths,
       and again on the builds of make at 0724407 and bad634a (``signoff run --only
       liberty,logic,arcs,spec,faults,rebuilt``).
   * - DR-16
     - OpenROAD-flow-scripts builds its KLayout technology with the map files of its own
       platforms folder, which a platform reached through PLATFORM_DIR does not have, so a
       stream-out puts wires on layers the kit deck does not know.
     - moderate
     - Our own stream-out (blocks/shiftreg16/def2gds.py) names the kit's layer map by its
       absolute path under PDK_ROOT. The ORFS config.mk, whose KLayout technology must do the
       same, is not built yet.
     - ``signoff run`` routed (kit DRC and LVS of the streamed block) on the build of e6af548. Row
       ``plan:platform:orfs_config`` for the ORFS path and its layer test.

Plan review, turn 3
-------------------

After the common-feedback flip-flop landed with its Liberty, retention bench and constraint check,
measurement moved the plan in three places: weak half-keepers on every node that holds a value
through a single pass device, a locked held-state power row for each flip-flop, and cheaper
constraint searches under a rule on drift. The rows below give how this project covers the
findings of that review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR-17
     - Behind the degraded highs the inverters of ebhv_detff_cfi_1 rest with both devices on. The
       Liberty of 57f20f9 gave up to 9.75 uW for one stored state at typ_3p30V_125C, and the
       current after a real write depended on how long the state had been held.
     - serious
     - Three PMOS half-keepers of 0.30 um by 0.45 um: KA1 on a1 gated by b1, KA2 on a2 gated by
       b2, KX on x gated by fb (cells/ebhv_detff_cfi_1.cdl, 23 devices). The drawing grew from
       13 to 15 gate columns (77.4 um2). The paper's topology stays as the variant
       ebhv_detff_cfi_bare_1. doc/sizing.md gives the sizes and the write rows with and without
       keepers.
     - Row held_state_power_cfi (benches/detff_held.sp, 100 us step): at most 1.86 nW, at
       typ_3p30V_125C, on the extracted netlist at every corner. The Liberty of make at 572bcfd
       gives 1.86 nW for the worst state there and is within 0.995 to 1.005 of the bench in
       every state; tests/test_hold_leakage.py requires 1.35 at typ_3p30V_27C and
       typ_3p30V_125C, and the off currents of eleven single devices from DC runs sum to
       1.92 nW against the bench's 1.86 nW for the state CLK = 1, D = 1, Q = 0 (required within a
       factor of 2). retention_cfi 0.014 to 0.022 V, and the fault cfi_cut_feedback, redrawn for
       the 15 columns, still fails it at the two 125 C corners (3.07 and 3.39 V).
   * - DR-18
     - Our CLK-to-Q energy tables were about 1.9 times signoff's re-simulation at every corner,
       because the window held crowbar current, so Liberty power was wrong by a factor that
       depended on data and hold time.
     - serious
     - The keepers remove the held current. reports/clk_energy.md (ebhvdetgen.energyratio) gives
       the ratio of our tables to signoff's runs for every energy item at every corner.
     - ``signoff run`` at de4d4fd on the build of make at 572bcfd: every energy item passes.
       Where signoff picks the group when "CLK" the ratio is 1.00, and the input pins are 1.00 to
       1.01. Where it picks when "!CLK" (the falling edge) the ratio is 1.53 to 1.56, because its
       figure equals our rising-edge table within 0.1 %: signoff simulates the rising edge for
       both groups. That is open as ``plan:case:clk_fall_energy`` with a 'tool:' reason. Our own
       checks stand in: power_prediction, whose bench has both edges, 0.71 to 1.30 % at every
       corner, and a second simulation of all four CLK-to-Q entries at typ_3p30V_27C within
       0.2 % (tests/test_clock_to_q_energy.py, R9-4).
       tests/test_clock_energy.py holds the CLK pin energy against C V^2 of clkb, worked out in
       closed form, within 0.7 to 1.4.
   * - DR-19
     - Characterisation of one flip-flop took about 4,700 ngspice runs and 581 s on 2 cores,
       75 % of it in setup and hold bisections, so three flip-flops would need twice the budget.
     - serious
     - Not built in this step. The issue that makes characterisation cheaper (guarded secant
       searches, their own time step, a drift report) covers it.
     - reports/ci_times.md gives the characterisation time of each run.
   * - DR-20
     - With keepers the weak-high bench reads the keeper's rail, not the pass device's level,
       so an inverter whose threshold nears the degraded high passes every row.
     - serious
     - The degraded highs and their thresholds are measured on ebhv_detff_cfi_bare_1, drawn by
       the flip-flop's own script with the keepers left out and signed off by
       signoff/ebhv_bare.toml (drc, lvs, pex, lef and abutment, CI stage variants).
       ebhvdetgen.weakhigh, the weakhigh bench of signoff/ebhv.toml, has signoff extract the
       variant from that configuration and runs benches/detff_cfi_weakhigh.sp on it beside the
       library cell, whose restored outputs stay on the row weak_high_restored.
     - weak_high_margin on the extracted variant: 0.541 to 0.673 V (``signoff sim weakhigh`` at
       74796b1). tests/test_benches.py: the copy with I3's PMOS at 1.80 um
       (tests/cases/weakhigh) must miss it, and does (0.475 V at slow_3p00V_m40C on the
       schematic); tests/test_weakhigh.py for the command's deck, figures and extraction.
   * - DR-21
     - The drift rule of DR-19 could not accept a 10 ps step, because an energy entry near zero
       moves by several percent.
     - moderate
     - Not built in this step, with DR-19.
     - None yet.
   * - DR-22
     - 144 held-state holds of 10 ms at a 1 us step would take 547 s of ngspice.
     - moderate
     - The held-state bench runs at a 100 us maximum step. A second run at 1 us agreed within
       0.06 % on the figure at five corners and 0.24 % at slow_3p00V_m40C (worst single state
       0.87 %), at about a fifteenth of the time. scripts/ci_times.py holds the lines of the
       plan's budget table: installs 2 and layout 2 minutes, tests 3 and constraint check 2
       within the plan's 6, sign-off groups drawn 5, re-simulation 15 and benches 25. The
       stages that sign off the fallback drawings and the variants without keepers take 2
       minutes each out of the sign-off's 30.
     - ``signoff sim held`` took 5.1 s for six corners with 3 jobs; reports/ci_times.md.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - B-1
     - A one-site ebhv_tap_1 passes on its own, but two of them side by side break Act.b (tie
       actives 0.18 um apart) and pSD.b (0.12 um). The first review checked the tap only against
       logic cells.
     - serious
     - ebhv_tap_1 is two sites (0.96 um) wide. Its ties then sit 0.33 um from each side, and the
       row's usual NWell overhang of 0.31 um holds NW.e1 around the N+ tie.
     - ``signoff run`` abutment, which failed on the one-site tap and passes on the two-site one.
   * - B-2
     - lclayout 0.0.18 takes a device's channel type from the first letter of its model name, so
       every sg13_hv device came out as a PMOS.
     - serious
     - ebhvdetgen.lclayout_engine gives lclayout its own copy of the netlist with the models
       renamed nmos and pmos; the layout is still compared with the cell's CDL by ``signoff run``
       lvs.
     - tests/test_lclayout_engine.py; ``signoff run`` lvs on ebhv_inv_1 and ebhv_tie_1.
   * - B-3
     - lclayout's notch filling stops with "multiple conversion constructors" under klayout 0.30,
       and its minimum-area fixing can fail while lclayout still exits 0.
     - moderate
     - Notch filling is off in the technology file. ebhvdetgen.postpass fills notches polygon by
       polygon and stretches small Metal1 pads along the Metal2 tracks, and stops with an error
       where a pad cannot grow.
     - tests/test_postpass.py; ``signoff run`` drc and abutment on the post-passed ebhv_inv_1
       and ebhv_tie_1.
   * - B-5
     - A CI run on a clean clone failed ``rebuilt`` and ``lef``: lclayout had routed ebhv_tie_1
       in one of two ways at random, because it walks sets of net names in the order of Python's
       string hashing.
     - serious
     - lclayout runs with PYTHONHASHSEED=0, and without address randomisation (see L-1).
     - tests/test_build.py, test_lclayout_gives_the_same_layout_every_run.
   * - B-8
     - write_cfi_margin falls under 0.5 V at slow_3p00V_m40C with an allowed 1 ns CLK
       transition; the write bench's edges are 0.3 ns. Every edge still stores the right bit.
     - minor
     - doc/sizing.md and the README name the bench's edges.
     - None.

Review of the changes
---------------------

A fresh reviewer, given only the plan, its first review and the repository, hunted for failing
cases in the two-site tap, the signed-off fallback drawings and the lclayout adjustments. It ran OpenROAD's tapcell on our LEFs over 37 core widths, kit DRC on arrays of the
drawn cells, and lclayout on netlists of its own for ebhv_detff_cfi_1, ebhv_mux2_1, ebhv_nand2_1,
ebhv_inv_4 and ebhv_buf_2 (minimum sizes, not the planned ones). It did not try
ebhv_detff_tgfb_1 or ebhv_detff_ptfb_1, run signoff LVS on its probe cells, or draw the fill cells.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - L-1
     - With the hash seed fixed, lclayout still routed ebhv_inv_4, ebhv_mux2_1, ebhv_buf_2 and
       ebhv_detff_cfi_1 differently on every run from one placement, because it also walks sets
       of objects hashed by address. The committed LEF would then fail ``rebuilt`` at random.
     - serious
     - lclayout runs under ``setarch -R`` (no address randomisation). Four runs of a four-finger
       inverter then gave one layout, also with two cores, another environment and another run
       folder.
     - tests/test_build.py runs lclayout three times on ebhv_tie_1 and on
       tests/cases/lclayout/ebhv_inv_4_probe.cdl and needs one layout; the second case fails when
       setarch is taken out of the engine.
   * - L-2
     - lclayout draws a square Via1 pad of 0.29 um, which lies 0.17 um from a 0.21 um wire on the
       next track, under M1.b. It gave 8 M1.b markers on ebhv_detff_cfi_1 while exiting 0 with its
       LVS passing. ebhv_inv_1 and ebhv_tie_1 have no Via1.
     - serious
     - Not built yet: the first cell with Via1. The post-pass must trim each Via1 pad to V1.c
       across the wire, or the cell is pinned to the fallback with that reason.
     - ``signoff run`` drc of that cell. Row ``plan:case:via1_pad_m1b``.
   * - L-3
     - lclayout's Metal2 may run along the rail rows, 0.10 um past the cell top, so two flip-flops
       stacked in flipped rows would short on Metal2.
     - serious
     - The LEF writer now stops the build when a signal pin or any obstruction reaches past the
       cell box. The Metal2 rows on the rails are still in lclayout's grid, and taking them out is
       left to the first cell with Metal2 (a run without them had not finished in 3 minutes).
     - tests/test_lef.py cases metal2_past_top, pin_past_side and metal2_at_top. Row
       ``plan:case:metal2_rail_rows``.
   * - L-4
     - check_pin_access ignored the cell's own Metal2, so a pin whose only track was covered by
       an internal Metal2 wire passed.
     - moderate
     - A landing now also needs its Metal2 pad and its Via1 to keep M2.b and V1.b from the cell's
       own Metal2 and Via1.
     - tests/test_lef.py, test_pin_access_respects_the_cells_own_metal2, with each spacing exact
       and 0.01 um short.
   * - L-5
     - In one run lclayout left the output of ebhv_mux2_1 with no Via1 landing.
     - moderate
     - With L-1 fixed the outcome is the same every run, and a cell without a landing fails the
       build's pin-access test, so it must be pinned to the fallback with a written reason.
     - tests/test_lef.py, test_built_lef_has_pin_access, on every built LEF.
   * - L-6
     - From a committed placement ebhv_detff_cfi_1 took 34 to 42 s in lclayout, and the build lays
       out cells one at a time, so three flip-flops approach the 5-minute layout line.
     - moderate
     - None yet; the build line of reports/ci_times.md is held to 5 minutes and CI fails past it.
       The flip-flop step should run the cells in a pool.
     - reports/ci_times.md.
   * - F-1
     - The two drawings of a cell differ (Y of ebhv_inv_1 sits at 0.48 um from lclayout and at
       1.44 um from the fallback), and only lclayout's drawing got a LEF and the ``lef`` check.
     - moderate
     - The fallback drawings get their own LEF in build/lef_fallback/, the pin-access test reads
       them, and the fallback sign-off run includes ``lef``. A switch of engine still changes the
       committed LEF, which ``rebuilt`` then reports.
     - ``make test`` (the fallback stage) and tests/test_lef.py.
   * - F-2
     - Abutment between a fallback drawing and an lclayout drawing is not checked before a switch.
       The reviewer found the present three clean in a kit DRC of such an array.
     - minor
     - None yet. Row ``plan:case:mixed_engine_abutment``.
     - None yet.
   * - F-3
     - build/extracted/ holds what ``signoff extract`` last wrote, which can be older than the
       GDS.
     - minor
     - ebhvdetgen.characterise runs ``signoff extract`` for every cell it simulates and stops on a
       netlist older than its GDS, on a failed extraction and on a missing netlist.
     - tests/test_characterise.py, the three extraction cases with a stand-in ``signoff``.
   * - B-4
     - The plan's budget lines add up to the whole 60 minutes, and the tests and the fallback
       sign-off had no line. scripts/ci_times.py gave ``signoff run`` 10 minutes where the plan
       gives its three groups 30.
     - moderate
     - scripts/ci_times.py uses the plan's lines (installs 5, layout 5, sign-off 30) and gives the
       tests and the fallback sign-off 2 minutes each. The total of 60 minutes binds.
     - tests/test_ci_times.py; reports/ci_times.md.
   * - B-6
     - ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says. Eight runs sharing eight
       cores took 40 s each where one run alone took 1 s, because the idle threads spin.
     - serious
     - Every run folder's .spiceinit starts with ``set num_threads=1`` (ebhvdetgen.spice).
     - The characterisation line of reports/ci_times.md.
   * - B-7
     - The DC leakage of a cell depends on the solver's tolerances. With the default gmin
       (1e-12 S) ebhv_tie_1 showed 114 pW at 27 C where its devices leak nothing, and with an
       abstol of 1e-18 A the A state of ebhv_inv_1 came out 7 times too high at the slow corner
       and -40 C.
     - moderate
     - Leakage decks use abstol 1e-15 A and gmin 1e-15 S. A state below 1e-4 pW is written as 0, and
       one below -1e-4 pW stops the run.
     - ``signoff run`` arcs leakage items of ebhv_inv_1 at the six corners, which repeat the
       operating point with other tolerances; tests/test_characterise.py for the resolution.
       ``arcs`` compares no leakage of ebhv_tie_1, because the cell has no input state.
   * - T-1
     - An unfilled gap also breaks NW.b1 (gaps of 0.96 and 1.44 um) and can cut an NWell off from
       its tap (LU.a), not only TGO.e.
     - minor
     - The rule that every gap is filled stands; the reason is wider than the plan states.
       blocks/shiftreg16/pnr.tcl fills every row with ebhv_fill_4 and ebhv_fill_1 and stops if
       any row is not covered from end to end.
     - ``signoff run --only routed`` on the build of e6af548: kit DRC of the filled block is
       clean.
   * - T-2
     - tapcell with -distance 18 put inner-row taps every 35.52 um and top and bottom row taps
       every 17.28 um. With the two-site tap, taps and endcaps take about 2.7 % of an inner row and
       5.6 % of a top or bottom row. The worst device-to-tie distance was 17.85 um.
     - minor
     - None needed for LU.a and LU.b; the area goes into the block estimate.
     - reports/block_shiftreg16.md: 24 taps and endcaps, 116.1 um2 of 1282.2 um2 of cells in six
       rows of 64.32 um.

Second review
-------------

The second review read the plan and the specification only. Each case is about a part that is
not built yet, so its rule is written here and into its pending row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R2-1
     - Yosys's dfflibmap reads clocked_on and ignores clocked_on_also, so a posedge register
       maps onto a double-edge flip-flop, which also stores on the falling edge. A probe with
       yosys 0.69 on a two-cell Liberty (one ff group with clocked_on "CLK" and clocked_on_also
       "!CLK") mapped ``always @(posedge clk)`` onto it; with ``dont_use : true`` on the cell the
       register stayed unmapped as $_DFF_P_.
     - serious
     - Every double-edge flip-flop carries ``dont_use : true`` in all Liberty files, taken from
       the cell table, which refuses a flip-flop without it. Its datasheet says that it is
       instantiated by hand.
     - tests/test_synthcheck.py synthesises a posedge register with
       ``python -m ebhvdetgen.synthcheck`` against the typical 27 C Liberty as the writer
       remakes it and against every committed Liberty, and fails on an ebhv_detff cell. Fault
       ``liberty_no_dont_use``. The two flip-flops not built yet meet the same cell-table rule
       and the same test.
   * - R2-2
     - Liberty with only delay, setup and hold accepts a 0.2 ns clock pulse after which a2 (or
       a1) has not charged, so the stored value is lost with both constraints met.
     - serious
     - Each flip-flop has min_pulse_width_high and min_pulse_width_low at all six corners in
       Liberty, the largest least storing width over both data values at CLK slews of 50 ps and
       1 ns. A high pulse with D = 0 at 1 ns stores at any width tried, because TG2's NMOS
       passes the low while clkb stays high, so such a case has no bracket and cannot set the
       value. The Verilog model gives x after a shorter pulse in plain behavioural code, because
       Icarus ignores $width and Yosys refuses it (DR-15).
     - ebhvdetgen.pulsecheck in ``make test`` at typ_3p30V_27C, where the cell stores at both
       widths with both data values and both slews, and loses the bit 30 % short.
       tests/test_pulsecheck.py runs it on the extracted netlist, with a case that must fail on
       a width 30 % short in the Liberty. ``arcs`` does not simulate pulse widths of a cell with
       clocked_on_also. The widths are in lib/ from make at bad634a (0.165 and 0.43 ns at
       typ_3p30V_27C, 0.315 and 0.56 ns at slow_3p00V_125C), and the row
       ``plan:case:min_pulse_width`` has left signoff/pending.
   * - R2-3
     - The crowbar behind a degraded high is absent from Liberty power: DC leakage is tens of nA,
       and an energy window of a few ns around the edge misses a current that lasts the whole
       half period.
     - serious
     - The plan changed after this case (DR-14). Every energy window ends at a settled supply
       current (it moves by at most 1 % of its peak over the last 0.2 ns, keys ``energy_check``
       and ``energy_settled_share``), and the current that the states hold on either side of the
       edge, read in the run, is taken off. The clocked bench benches/detff_power.sp and the row
       power_prediction compare the Liberty prediction with the supply power at 1 and 10 MHz, and
       the datasheet gives the energy of a clock period at 1, 10 and 100 MHz.
     - ``arcs`` energy items of ebhv_detff_cfi_1 pass at all six corners (``signoff run`` on the
       builds of make at 0724407 and bad634a). The prediction was 6 to 19 % of the bench at 1 MHz
       and 24 to 38 % at 10 MHz without keepers (bad634a). With the keepers the row
       power_prediction is met, 0.71 to 1.30 % (make at 572bcfd).
       tests/test_power.py (the prediction in closed form), tests/test_clock_energy.py.

Review of the characteriser
---------------------------

A fresh reviewer, given the plan, its first review and the repository, hunted for failing cases in
ebhvdetgen.characterise and the views that read its Liberty. It ran ``signoff run --only
liberty,arcs`` on a clone (all items passed), rebuilt the Liberty and Verilog there (equal to the
committed files), and put pre-layout netlists of its own for ebhv_nand2_1, ebhv_inv_4, ebhv_buf_2,
ebhv_mux2_1 and ebhv_detff_cfi_1 through the characteriser's own jobs at all six corners. The
figures for those cells depend on its guessed netlists and estimated wiring. It did not run
sign-off on any of them, because none has a layout, nor try the sequential parts that do not exist
yet or a second machine.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R3-1
     - Taking rise and fall energy as separate maxima over side states makes the sum for S to X of
       ebhv_mux2_1 mix two states: 508 to 513 fJ in the tables against 325 to 354 fJ for any one
       state at 20 ps and 1 fF, a ratio of 1.56, past the 1.35 of ``arcs``.
     - serious
     - The characteriser now refuses an arc with more than one side state, before any run. One
       timing and one internal_power group per side state, each with its ``when``, comes with
       ebhv_mux2_1, together with the Verilog and datasheet forms of a conditional arc.
     - tests/test_characterise.py, test_arc_with_several_side_states_is_refused. Row
       ``plan:case:side_state_arcs``.
   * - R3-2
     - Per-point maxima also pair a delay with another state's slew: S to X rise of ebhv_mux2_1 at
       3 ns and 1 fF takes 629 ps from one S edge and an 82 ps slew from the other state, whose
       delay is 80 ps.
     - serious
     - As R3-1: every table of a timing group will come from one side state.
     - As R3-1.
   * - R3-3
     - A plain operating point cannot hold a stored state. On a probe netlist of ebhv_detff_cfi_1 it
       landed on either value of Q (leakage 3.2 pW or 4.7e5 pW), and at -40 C the answer depended
       on the order of the states.
     - serious
     - The flip-flop step starts each state from .ic and holds it (R4-4). The cell table has the
       kind flipflop.
     - ``arcs`` leakage items of ebhv_detff_cfi_1 at all six corners;
       tests/test_characterise.py starts a hold at the other value of Q, which must stop the run.
   * - R3-4
     - ngspice falls back to a pseudo-transient when gmin and source stepping fail, and the run
       went on. With abstol 1e-17 A the A state of ebhv_inv_1 at the slow corner and -40 C came
       out 6000 times too high with no error.
     - moderate
     - ``spice.converged`` stops every characterisation run and the tie bench when the log shows
       "source stepping failed" or "Transient op started".
     - tests/test_tie_powerup.py, the three operating-point log cases.
   * - R3-5
     - An input edge that leaves every output still draws energy that no table holds (an S edge of
       ebhv_mux2_1 with A0 = A1 drew 148 to 184 fJ), and a flip-flop's CLK-edge energy has no
       settled window (at the slow corner and -40 C, 153 fJ on the present window, 236 fJ at 10 ns
       and 4.96 pJ at 1 us).
     - serious
     - The flip-flop has input-pin internal_power for a CLK edge with D equal to Q (``when`` D&Q
       and !D&!Q) and for a D edge at each CLK level (``when`` CLK and !CLK, the larger of the two
       stored values). Its windows end when the supply current has settled, and the current still
       held at the end is taken off in place of the DC leakage, which follows DR-14 rather than
       this case's first fix: a window run to the DC current lasts microseconds and would hold
       the crowbar that the power bench measures apart.
     - ``arcs`` energy items from CLK, D and CLK to Q of ebhv_detff_cfi_1 pass at all six
       corners (``signoff run`` on the builds of make at 0724407 and bad634a). Row
       ``plan:case:input_edge_energy`` for ebhv_mux2_1.
   * - R3-6
     - The Verilog delays are rounded to 1 ps and must equal the committed ones, while ``rebuilt``
       lets Liberty move by 1 %. The rise delay of ebhv_inv_1 at the typical 27 C middle point is
       0.2086 ns, and a 0.1 % change writes 0.208 in place of 0.209.
     - moderate
     - None yet. The reviewer's rebuilds with pools of 1, 2 and 4 workers and two rebuilds here on
       eight cores gave the same Liberty to the last digit. Another ngspice build could move a
       delay across a rounding edge, and ``rebuilt`` would then fail on the Verilog alone.
     - None yet; ``rebuilt`` on the CI machine.
   * - R3-7
     - The plan's 15 minutes and about 4,400 points will not hold once the flip-flops come: the
       reviewer counted about 550 transients a corner for each flip-flop (constraints with six
       steps each, clock to Q, pulse widths), about 9,900 in all, near 33 minutes on two cores at
       0.4 s each. This is a count, not a run.
     - moderate
     - The flip-flop step measured it: 594 points a corner for the present four cells, about 160 s
       of ngspice a corner, 950 s in all. On two cores that is about 8 minutes. Two more
       flip-flops would take it near the 15 minute line.
     - reports/ci_times.md on a two-core run.

Design of ebhv_detff_cfi_1
--------------------------

Cases found while sizing, drawing and characterising the common-feedback-inverter flip-flop. The
runs are named in each row; the sizing probes were decks outside the repository.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R4-1
     - Stacking the feedback devices does not rescue the write. With the data path at minimum
       size, P2 and P4 as stacks of two, three and four gates left the write margin at -0.74,
       -0.72 and -1.23 V, and I3 as a stack of three at -0.78 V (pre-layout probe, slow corner,
       -40 C). The node written through the TG is moved by fb's charge at the edge, not by a
       drive fight.
     - serious
     - The data inverters I1 and I2 are sized like ebhv_inv_1 with two PMOS fingers, P1 and P3 are
       1.10 um and the TGs 0.50 um (doc/sizing.md).
     - Rows write_cfi_margin and write_cfi_q; tests/test_benches.py.
   * - R4-2
     - Wiring on fb costs write margin, while the plan's 2 fF on x, a1 and a2 adds margin. With
       2 fF on fb the extracted cell keeps 0.471 V at slow_3p00V_m40C, under the 0.5 V of the rule.
     - moderate
     - None yet. The bench prints the case as the stretch row write_cfi_margin_fb; a sizing with
       less charge on fb or more on a1 and a2 would fix it.
     - Row ``plan:case:fb_wiring_margin`` in signoff/pending.
   * - R4-3
     - lclayout 0.0.18 does not route the cell: both placements failed after 1000 routing
       iterations each (1773 s), and with the 900 s limit the run stops the build.
     - moderate
     - The cell is pinned to its klayout.db drawing with that reason in cells/cells.toml. fb
       crosses the cell on one Metal2 strip, which the LEF carries as OBS.
     - ``signoff run`` drc, lvs, pex, lef, abutment and original of ebhv_detff_cfi_1.
   * - R4-4
     - No DC operating point can be trusted for the stored states. Eight copies in one deck
       found no starting point at four corners; one copy from a .nodeset lost states at
       slow_3p00V_m40C; releasing clamps on every node by a DC sweep flipped the state D = 1,
       Q = 1 at that corner even at a gmin of 1e-18, where a 100 s transient still held it.
     - serious
     - Each state starts from .ic and is held for 10 s in a run of its own, and its power is read
       at the end. Where signoff's DC point keeps the state, the two agree within 1 %; signoff
       notes the states it loses.
     - ``arcs`` leakage items of ebhv_detff_cfi_1 at all six corners.
   * - R4-5
     - The states with Q = 1 leak up to 1.36 uW at typ_3p30V_27C and 9.75 uW at typ_3p30V_125C.
       a1 or a2, held only through the NMOS feedback device, sags to a degraded level and the
       two-finger PMOS of I1 or I2 conducts.
     - moderate
     - None yet. This is the price of the write-ratio sizing. The study's level-restorer variant
       and the row power_prediction will weigh it.
     - Liberty leakage_power of ebhv_detff_cfi_1; row ``plan:study``.
   * - R4-6
     - Clock-to-Q runs that start from .ic have x at the rail, while a real write leaves it at a
       degraded level. The rising Q was 30 to 50 % slower than signoff's clocked-in runs at the
       fast clock slews.
     - serious
     - Each clock-to-Q run first writes the old value with an opposite clock edge, then waits
       ``write_gap`` plus the settling time of the load before D moves.
     - ``arcs`` delay and slew items of ebhv_detff_cfi_1 at all six corners.
   * - R4-7
     - With a 3 ns CLK edge, P1 and P3 conduct together while CLK crosses the middle, and the
       falling Q depends on the history of x (signoff -250 ps against -364 ps in the table at
       typ_3p30V_27C, slew 1754 ps against 166 ps at typ_3p30V_125C).
     - serious
     - The clock-to-Q tables stop at a 1 ns CLK transition (``clock_slews``), which is the
       max_transition of CLK. The setup and hold tables still reach 1.5 ns of CLK transition,
       which signoff does not simulate.
     - ``arcs`` items of ebhv_detff_cfi_1 at all six corners; the constraint range is open in
       ``plan:case:constraint_check``.
   * - R4-8
     - After a real write, the crowbar behind the degraded high at x has not decayed after 10 ms
       at slow_3p00V_m40C: 0.17 uW against 0.38 pW in Liberty. The plan's comparison of the
       x-high state with a 10 ms hold cannot hold at that corner (R5-1 found the current steady
       over seconds).
     - moderate
     - The keepers of DR-17 hold x at VDD, so the current after a write no longer decays. The
       x-high state at slow_3p00V_m40C is 0.0682 pW in Liberty against 0.0685 pW after a 10 ms
       hold (make at 572bcfd).
     - tests/test_hold_leakage.py holds every state within 1.35 at typ_3p30V_27C and
       typ_3p30V_125C. The earlier listed miss is gone with the crowbar.
   * - R4-9
     - signoff's energy item passed although the table's rise plus fall from CLK to Q (508 fJ at
       typ_3p30V_m40C, 20 ps, 1 fF) is 1.9 times the 268 fJ that its own run reports.
     - moderate
     - With the settled window of R2-3 the rising CLK edge alone gives 34.5 fJ (Q rising) plus
       218.1 fJ (Q falling), 252.6 fJ against signoff's 268.3 fJ, and the falling edge gives
       153.2 plus 318.3 fJ (characterisation of make at 0724407, typ_3p30V_m40C, 20 ps, 1 fF).
       The table then kept the larger edge at each point, so its sum was that of the falling edge
       (471.6 fJ), while signoff's item is the rising edge. Since R8-3 each edge has its own group
       (``when`` CLK and !CLK). How signoff forms its comparison was not read.
     - ``arcs`` energy items of ebhv_detff_cfi_1 pass at all six corners.
   * - R4-10
     - The setup and hold searches start each run from .ic, with x at the rail, while a cell in use
       has x at the degraded level that the last write left (as R4-6 for clock to Q). The hold
       cross-check, which clocks the state in, still stores 30 % short of the Liberty hold at the
       typical 27 C middle point; the setup cross-check fails there as it should.
     - moderate
     - Each setup and hold run starts with Q on the other value and a first edge that writes the
       old one, as the clock-to-Q runs do.
     - ebhvdetgen.constcheck (reports/constcheck.md). The hold case of tests/test_crosscheck.py
       stays a listed miss: it judges Q's final level only, whose boundary at that point lies
       between -30 and -35 ps (R6-5), so the cell still stores 30 % short of the push-out hold.

Review of the ebhv_detff_cfi_1 step
-----------------------------------

A fresh reviewer, given the plan, its reviews and the repository after this step, hunted for
failing cases where the step's changes meet the plan, the tools and the library's users. It ran
probes of its own on the extracted netlist (a real write followed by a 10 s hold, the setup and hold
trial with Q's timing printed, ngspice's two-argument max) and read the Liberty, Verilog,
datasheet, benches and budget figures. It did not run ``signoff``, nor check real-write leakage at
slow 27 C and the 125 C corners, push-out at other points, CLK-only energy, the layout or the tests.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R5-1
     - At the -40 C corners the Liberty leakage of the stored states is far below what a cell
       draws after a real write. Started from .ic, x is 2.74 V after the 10 s hold and still
       falling; after a real write x sits at 2.35 V and the power at 1 s and 10 s agrees within
       0.1 %. The mean of the states is 447 nW against 127 nW in Liberty at slow_3p00V_m40C and
       1040 nW against 309 nW at typ_3p30V_m40C (the x-high state 110 nW against 0.38 pW). At
       typ_3p30V_27C the two agree within 0.5 %.
     - serious
     - None yet. Liberty keeps the value that signoff's DC point repeats (within 1 % where it
       holds the state), as the plan asks. The standing current after a write is the crowbar of
       DR-2 and DR-8, which holds for seconds at -40 C; the level restorer of the study is the
       fix in the circuit, and row power_prediction holds the Liberty prediction against a
       clocked bench. The keepers of DR-17 are that fix.
     - tests/test_hold_leakage.py and row held_state_power_cfi (DR-17); row power_prediction,
       met with the keepers.
   * - R5-2
     - The setup and hold searches pass a run when Q is within 10 % of its rail 2 ns after the
       edge, so the least passing value lies near the metastable point. At typ_3p30V_27C (rising
       edge, D rising, 0.3 ns slews, 5 fF) clock to Q is 150 ps with 2 ns of setup and 253 ps at
       the Liberty setup of 0.321 ns, where the clock-to-Q table says 110 ps; at the hold of
       -0.086 ns Q falls 475 ps after CLK against 308 ps with a long hold. A path timed at the
       limit can see Q up to about 290 ps later than STA assumes.
     - serious
     - A run works only when Q's 50 % crossing comes at most 10 % later than in a reference run
       of the same table with D 1.5 ns from the edge, besides the final level, and after the first
       write of R4-10. Setup runs keep the edge of their reference run. Searches take up to ten
       runs and stop at a 3 ps bracket (R6-1), and Liberty takes the passing value plus one
       bracket.
     - ebhvdetgen.constcheck, which re-simulates every table's middle point at all six corners
       with its own deck; 48 of 48 pass (reports/constcheck.md, run of 7cc91f2).
   * - R5-3
     - Two more flip-flops will take the characterisation past its 15 minutes on two cores. This
       step's run took 436 s on two cores with 540 points of ebhv_detff_cfi_1 a corner, every
       search using all six steps; the two others add about twice that.
     - moderate
     - None yet. The next flip-flop must cut the search cost (seeds from the neighbouring corner,
       fewer steps where the bracket is narrow) or list a plan:time row. The push-out rule of the
       retention and constraint step made it dearer (R6-4).
     - reports/ci_times.md: 436 s in the run of 51d7b0b, 602 s of 900 at 794 points a corner in
       the two-core run of f8f08f0.
   * - R5-4
     - A CLK edge that leaves Q unchanged carries no energy in Liberty, so a register with idle
       data is seen as 11.8 fF of pin capacitance only. Not measured.
     - moderate
     - CLK carries internal_power with ``when`` D&Q and !D&!Q, from runs in which the first CLK
       edge writes the stored value and the second is measured. At typ_3p30V_27C and 20 ps a
       rising edge takes -6.5 fJ and a falling one 107 fJ with Q = 0, close to C V^2 of clkb
       (111 fJ in closed form from the extracted netlist and the kit's oxide and junction parameters).
     - ``arcs`` energy items from CLK at all six corners (``signoff run`` on the builds of make at
       0724407 and bad634a);
       tests/test_clock_energy.py.
   * - R5-5
     - At the 1 ns end of the CLK index the rising-edge cell_rise is -15.75 ps at
       typ_3p30V_m40C, and cell_rise falls as CLK slows while cell_fall grows fourfold, because
       Q starts to move before CLK reaches 50 %.
     - minor
     - None. ``arcs`` passed at its grid points and bends; a negative delay is legal Liberty.
     - ``arcs`` items of ebhv_detff_cfi_1.
   * - R5-6
     - The setup and hold tables index CLK up to 1.5 ns, past CLK's max_transition of 1 ns.
     - minor
     - The CLK index of setup and hold (``constraint_clock_slews``) ends at 1 ns, and the rule
       table refuses one that ends past the last clock slew.
     - tests/test_characterise.py; the committed Liberty.
   * - R5-7
     - Stale text: the pending row of retention_cfi said the cell was not built, the x-high row
       called the Liberty value the DC point without saying how it is found, and the leakage
       deck's docstring spoke of a settled current that nothing checks. The plan still gives 18
       transistors and leakage at the DC operating point.
     - minor
     - The project's texts are reworded in this step. The plan is a shared document that this
       project does not edit.
     - signoff/pending, ebhvdetgen/characterise.py.

Review of the retention and constraint step
-------------------------------------------

A fresh reviewer, given the plan, its reviews and the repository after this step, hunted for
failing cases where the retention bench, the new setup and hold rule, our own constraint check and
the clock-to-Q cross-check meet the tools and the library's users. It parsed the 48 search sessions
of the characterisation (about 3,500 runs), ran the check's own deck at all 432 grid points at six
corners and at 10, 5 and 2 ps steps, ran copies of the retention decks with and without the
cut-feedback fault at four corners, and ran the clock-to-Q bench at four corners. It did not look at
the layout of the faulted cell, OpenSTA timing with the new tables, a full fast-corner
characterisation or holds longer than 20 ms. The rows give the figures of that review, made on the
searches of at most eight runs; the fixes were run afterwards as named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R6-1
     - With at most eight runs, 230 of 432 searches ended with a bracket wider than 3 ps, up to
       40 ps (slow_3p00V_125C, setup_rising, D rising, point 0_0), and the guard doubled that. At
       two points off the middle (typ_3p30V_27C and typ_3p30V_m40C, hold_rising, D rising, point
       2_1) the cell still worked 30 % short of the Liberty value, which the middle-point check
       cannot see.
     - moderate
     - Searches take up to ten runs (``constraint_steps``, where the plan says six). The widest
       bracket of each corner is now 3.75 ps, except 10 ps at slow_3p00V_125C setup_rising, D
       rising, point 0_0, which starts from the table's seed; characterise.log names it.
       ``python -m ebhvdetgen.constcheck --grid`` checks every point.
     - The run of aa1e704 (build/char/characterise.log); ``constcheck --grid`` on the Liberty of
       that run, 432 of 432 pairs passing in 64 s on seven workers.
   * - R6-2
     - ebhvdetgen.clocktoq passed within 10 %, but the Q-fall arcs of the two CLK edges lie 6.5 to
       11.4 % apart at the middle point, so a swapped edge passed at typ_3p30V_m40C and
       typ_3p30V_27C (ratios 1.067 and 0.945) and was caught at slow_3p00V_125C, the corner
       compared, by 1.6 points.
     - moderate
     - Each simulated arc must lie within 2 % of its table (the bench agrees within 0.7 % at every
       corner) and nearer its own table than the other CLK edge's.
     - tests/test_clocktoq.py (the swapped Q-fall figures of typ_3p30V_27C, and a figure within
       2 % that lies nearer the other edge); the clocktoq stage of CI.
   * - R6-3
     - Push-out is a share of clock to Q from CLK's 50 %. At the 1 ns end of the CLK index the
       reference is 22.9 ps at typ_3p30V_m40C, a 2.3 ps allowance, and at mos_ff, 3.6 V and
       -40 C (the planned fast corner) Q crosses 50 % 3.4 ps before CLK does, so the reference
       does not exist. The characteriser then reported that the reference run does not store.
     - moderate
     - The error now says that Q crosses 50 % before CLK. The rule itself (from the start of the
       CLK ramp, or with a floor in ps) is not changed in this step, because the six corners of
       CI all have a positive reference.
     - Row ``plan:case:pushout_reference`` in signoff/pending, to be settled with the fast corner.
   * - R6-4
     - Characterisation grew from 594 to 742 points a corner with this step, and its ngspice time
       by 46 %, with one of three flip-flops built.
     - moderate
     - This is R5-3. The search cost stays, since the push-out rule and the first write are what
       make the values right; the budget line is watched in reports/ci_times.md.
     - reports/ci_times.md: characterisation 602 s of its 900 s on two cores, 794 points a corner,
       in the run of f8f08f0.
   * - R6-5
     - Stale text: the README and R5-2 said that every search stops at 3 ps; the hold listed miss
       of tests/test_crosscheck.py blamed the search bracket, while that bench's own final-level
       boundary lies between -30 and -35 ps; the rule table did not say that it parts from the
       plan's six runs; the README said that reports/constcheck.md names the floor tables, which
       it did not.
     - minor
     - Reworded. The constraint check report lists the tables whose short value the 10 ps floor
       sets (8 of 48, all holds with D falling).
     - README.md, tests/test_crosscheck.py, tech/sg13g2_hv.toml, reports/constcheck.md.
   * - R6-6
     - The guarded value of a search could carry floating-point noise into Liberty
       (-4.33681e-19 ns).
     - minor
     - ``guarded`` rounds to 1e-7 ns.
     - tests/test_characterise.py.
   * - R6-7
     - The Verilog model now has a negative hold, ``$hold(posedge CLK, D, -0.010)``, and the
       Verilog standard gives negative limits to ``$setuphold`` only.
     - minor
     - None in this step. Icarus ignores timing checks, and Yosys with -specify reads the form;
       ``$setuphold`` has not been tried with signoff's logic and liberty checks.
     - tests/test_verilog.py; ``signoff run`` logic and liberty.

Checked and found sound by the same review: the retention bench steps at 1 us (about 20,200
time points for 20 ms), holds with CLK high and then low for both values with D opposite inside
each hold, and moves Q of the intact cell by at most 0.024 V; the cut-feedback fault fails all
four holds at both 125 C corners, losing Q 0.39 to 0.67 ms into a hold at typ_3p30V_125C and 1.4 to
2.3 ms at slow_3p00V_125C, and its wider drawing changes fb's wiring from 0.96 to 0.66 fF only; the
reference clock to Q matches the Liberty tables within about 1 % at all 48 references; moving the
hold clock edge costs at most 0.3 % of clock to Q over 1.5 ns; no Q glitch at the Liberty values at
288 points; no search goes against its bracket; the setup plus hold window is at least 8.1 ps; where
the 10 ps floor applies the short run is disturbed and real failure lies 20 to 150 ps further out,
so the floor hides no weakness.

Review of the routed block step
-------------------------------

A fresh reviewer, given the plan, its reviews and the repository at e6af548, hunted failing cases
where the fill cells, platform/ebhv and blocks/shiftreg16 meet the tools and a designer who places
these cells in a block of their own. It worked in a clone of its own: routed variants of 3, 5, 7
and 9 rows and a wide block through the kit's decks, ``signoff run --only routed`` on three of
them, tapcell over 105 floorplans, ``make block`` on two and four cores, OpenSTA at all six corners,
check_antennas, check_power_grid and Icarus runs of edited netlists. It did not run the full
``signoff run``, density or IR checks, or LVS of the dense variants.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R7-1
     - Nothing checked slew or load in the block. With all sixteen flip-flops on one clock leaf
       the block routed DRC clean and the report showed positive slack, while every CLK pin saw
       1.65 ns against its 1 ns max_transition and the leaf drove 0.20 pF against 0.15 pF.
     - serious
     - sta.tcl writes report_check_types for max slew and max capacitance at every corner, and
       ebhvdetgen.blockreport lists the pin of least slack for each and stops on a violation.
     - tests/test_blockreport.py (a limit met exactly and one 0.0001 past it, the least slack of
       two rows in both orders, a garbled row, a missing section or table, a violation that fails
       the run after the report is written).
   * - R7-2
     - A SPEF whose net names matched nothing left every net without parasitics. OpenSTA warned
       and went on, and the report still said that the block was timed with the extraction.
     - moderate
     - sta.tcl writes report_parasitic_annotation and the drivers of nets with no load, and the
       report reader stops on any driver with a load and no parasitics.
     - tests/test_blockreport.py (a loaded driver without parasitics, a partly annotated driver,
       a miscounted or missing section).
   * - R7-3
     - The cell LEFs carried no antenna data, so check_antennas found nothing whatever the wiring
       (with a gate area of 0.001 um2 on ebhv_inv_1/A it found 4 net and 7 pin violations).
     - moderate
     - ebhvdetgen.lef writes ANTENNAGATEAREA on each input pin (W times L of the gates on its net,
       from the CDL, with the kit's OXIDE1 model, the only one its technology LEF has rules for)
       and ANTENNADIFFAREA measured from the layout, checked against the CDL. pnr.tcl runs
       check_antennas after routing and stops on a violation or when no pin carries a gate area.
       Whether OXIDE1 ratios are right for the thick-oxide gates was not checked.
     - tests/test_lef.py (hand sums of the gate areas from the CDL, a garbled or missing width).
       ``make block``: 23 gate pins, no violation; with inv_1's A shrunk to 0.001 um2 in a
       scratch copy the flow stopped on 4 net and 7 pin violations.
   * - R7-4
     - pdn.tcl stops with PDN-0185 on a core of one or two rows, because a TopMetal2 strap pair
       needs 12.4 um.
     - minor
     - The minimum core (three rows high, 14.4 um wide) is stated in pdn.tcl and the README.
     - None; shiftreg16 has six rows.
   * - R7-5
     - The function test cannot see a clock leaf moved, fed from the wrong net or inverted,
       because every edge stores, and the count test cannot see a net moved. Four such edits
       passed both.
     - minor
     - ebhvdetgen.netcount builds the instance, pin and net map of both netlists, and the routed
       netlist must match the written one pin by pin, apart from taps, fills and supply pins.
     - tests/test_block_netlist.py (the four edits, each reported by instance and pin; an
       escaped and a plain bus bit; an unconnected pin; a garbled or missing file).
   * - R7-6
     - The routed-block tests read whatever build/block held, so with the swap-D patch applied and
       no new ``make block`` they passed on the old netlist.
     - minor
     - The block stage records the hashes of its inputs in build/block/inputs.sha256
       (ebhvdetgen.blockinputs), and the three routed-block tests check them first.
     - tests/test_block_netlist.py (a changed file, a missing file, a missing record).
   * - R7-7
     - The report timed two corners. The worst hold over the six is at typ_3p30V_m40C (0.2249 ns)
       and the worst setup at slow_3p00V_125C (6.3731 ns), both outside the report.
     - minor
     - The block is timed at every corner that has a built Liberty, with the one nominal SPEF,
       and the reader needs every sign-off corner in the report.
     - reports/block_shiftreg16.md; tests/test_blockreport.py.
   * - R7-8
     - Nothing compared the committed report with the built one.
     - minor
     - ``make views`` copies it, and a test needs the two equal apart from the run line.
     - tests/test_blockreport.py, test_committed_report_matches_the_build.

Checked and found sound by the same review: ``make block`` gave the same DEF, netlist, timing
report and GDS on two and four cores; every row of 105 floorplans started and ended with
ebhv_tap_1 with taps at most 35.52 um apart; routed variants of odd row counts were clean in the
kit's decks, and the LU.a and LU.b checks did find a block whose inner taps were removed; fill
closed every gap of 1 to 11 sites; check_power_grid found every rail connected; pin access left no
pin without an access point, and routing was clean at 80 and 85 % utilisation (90 % failed in
detailed placement); a path launched on one clock edge is captured on the other and hold is checked
on the same edge.

Review of the flip-flop Liberty step
------------------------------------

After dont_use, the minimum pulse widths, the settled energy windows and the power bench were built,
one fresh reviewer read the plan, its reviews and the change, and ran small probes with the
characteriser's and the pulse check's own decks on the extracted ebhv_detff_cfi_1 (20 devices, no
keepers), and with OpenSTA, Yosys and Icarus.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R8-1
     - The pulse searches ran at 50 ps and 1 ns of CLK slew only. At typ_3p30V_27C the least
       storing width of a high pulse with D = 1 is 0.155 ns at both ends and 0.165 ns from 500
       to 700 ps, so the Liberty value lost the bit there by 5 to 10 ps (0.17 ns at the ends and
       0.18 ns inside at slow_3p00V_m40C).
     - moderate
     - The searches run at every point of ``clock_slews`` (20, 80, 300, 600 and 1000 ps), and the
       pulse check at the same points.
     - ebhvdetgen.pulsecheck at 600 ps, which failed on the 0.155 ns of make at 0724407 and
       passes on the 0.165 ns of make at bad634a. tests/test_pulsecheck.py.
   * - R8-2
     - The settled check compares the supply current's move over the last 0.2 ns with its peak,
       so a crowbar of microamps that decays over tens of ns passes and is taken off as held. The
       energy of Q falling moves with ``settle``: 220, 247 and 320 fJ at 1.5, 5 and 20 ns for a
       rising CLK edge at typ_3p30V_27C (20 ps, 1 fF). Q rising, the input edges and ebhv_inv_1
       move by 1 fJ or less.
     - moderate
     - None yet. A check in energy terms (the current's slope times the window against the edge
       energy) would refuse the Q-fall arcs of the cell without keepers, and the keepers remove the
       tail. The decaying part is in neither the table nor the leakage, and the power bench holds
       it (row ``ebhv:spec:power_prediction``).
     - tests/test_characterise.py, a stub whose current decays over 50 ns must be refused; a
       listed miss (strict xfail).
   * - R8-3
     - The prediction read the one table from CLK to Q, which held the larger of the two clock
       edges. The bench raises Q at a rising edge (35.7 fJ at typ_3p30V_27C, 80 ps, 5 fF) and
       Liberty held 155.3 fJ, the falling edge's, so the prediction was about 15 % high at 10 MHz
       before any crowbar.
     - moderate
     - The energy from CLK to Q has a group for each edge (``when`` CLK and !CLK), and the
       prediction reads the group of the edge that moves Q. ``signoff run`` liberty (OpenSTA with no
       warning) and arcs passed on a copy of the Liberty with the two groups. The ``!D&!Q`` group
       of CLK is not used by the bench's pattern.
     - tests/test_characterise.py, tests/test_power.py (the other edge's entries hold 3 pJ); the
       ``arcs`` energy items pass with the two groups.
   * - R8-4
     - The commit under review failed ``make test``, because lib/ had no pulse widths or input-pin
       energies yet, and R5-1 still named the removed row ``plan:case:crowbar_energy_window``.
     - moderate
     - The views from the full characterisation are committed with the step, and R5-1 names the
       row that replaced it.
     - ``.ci/run`` on a clean clone.
   * - R8-5
     - In Icarus the model took CLK's move from x to 0 at time zero as an edge, so a first rise
       0.3 ns later gave x, and two edges in one time step (a pulse of no width) woke its one
       block once and stored D.
     - minor
     - Each edge has a block of its own in the simulation model, and only a pulse between two
       edges from rail to rail is measured. Yosys reads the plain one-block form.
     - tests/test_verilog.py, both cases (they fail on the earlier model).
   * - R8-6
     - The states with Q = 1 and D = 0 carry 1.36 uW of Liberty leakage at typ_3p30V_27C from the
       10 s hold, which the bench's states, held for 12.5 to 125 ns, never reach. Not measured.
     - minor
     - The keepers of the held-level rule (DR-17) take the creep away. The worst state at
       typ_3p30V_27C is 5.1 pW in the Liberty of make at 572bcfd.
     - Row power_prediction, met with the keepers (0.71 to 1.30 %).
   * - R8-7
     - liberty.load drops dont_use, so a load and a write lose it unless the caller sets it.
     - minor
     - None. The cell table is the source of dont_use, and the synthesis test sets it from there
       on purpose, so that the writer's line is what it tests.
     - tests/test_synthcheck.py.

Checked and found sound by the same review: OpenSTA 3.1.0 reads the tables of one index, a ``when``
naming Q on an input pin and min_pulse_width without a warning, reports a short pulse as a
violation and gives 4.33 uW for the bench at 10 MHz against 4.04 uW from ebhvdetgen.power (both on
the Liberty before R8-3); the synthesis check and its planted fault behave as they should; the
prediction counts each edge of
the pattern once with the right ``when``, and its state shares are right; the bench moved by 0.02 %
and 0.07 % with a 0.1 ns step; the negative input-pin energies come from the supply charge itself;
the runt pulse that stores at every width needs no Liberty or model change; storing was monotonic
in width in every case on a 20 ps grid. Not checked by the review: ``signoff run``, the pulse
widths at the other four corners at interior slews, the full characterisation and the effect of Q
load on the pulse width.

Review of the keeper step
-------------------------

After the keepers, the variant without them, the held-state bench and the energy report were built,
one fresh reviewer read the plan, its reviews and the change at c9f06f6, reran the benches on the
extracted netlists, edited copies of the netlists on the schematic, and ran a deck of its own for
the CLK-to-Q energies.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R9-1
     - The variant's CDL was a separate copy. With MI1N and MI2N narrowed to 0.40 um in the
       library cell only, write_cfi_margin still passed (0.526 V) and weak_high_margin read the
       unchanged variant (0.692 V), although the same edit in the variant misses it at five
       corners (0.437 V at slow_3p00V_125C). I1 and I2 gate KA1 and KA2.
     - serious
     - variants/variants.toml names the variant's ``base`` and the devices it leaves out
       (``without``), and the build stops unless the variant's CDL is the base cell's with
       exactly those devices left out (ebhvdetgen.celltable.check_variant).
     - tests/test_variants.py: MI1N resized on either side, a rewired device, a keeper left in
       the variant, a keeper missing from the library cell and a device only in the variant all
       fail, and the build stops before any view. The weak-high case is tied to the variant
       there too (only MI3P's width differs). The first clean-clone CI run after this fix
       (a96f4bd) failed ``faults``: the cut-feedback patch changed the library cell only, so its
       build stopped at the tie. The patch now cuts I3 from fb in the variant's CDL as well, and
       ``signoff run --only faults`` on that run's build passed 4 of 4.
   * - R9-2
     - The datasheet still called power_prediction open after its row had left signoff/pending,
       so tests/test_views.py failed at c9f06f6.
     - moderate
     - The page was written again by ebhvdetgen.datasheet from the same Liberty (2c832a4).
     - tests/test_views.py.
   * - R9-3
     - The pulse-check case still held the widths of the cell without keepers (0.165 and
       0.43 ns), where the keeper cell needs 0.175 and 0.44 ns, so tests/test_pulsecheck.py
       failed at c9f06f6.
     - moderate
     - The case carries the widths of make at 572bcfd (2c832a4).
     - tests/test_pulsecheck.py; .ci/run on a clean clone of 2c832a4 passed.
   * - R9-4
     - signoff simulates the rising CLK edge for both CLK-to-Q energy groups, and the power bench
       has Q rising only at rising edges and Q falling only at falling ones, so the falling
       edge's Q-rise table was compared by nothing.
     - moderate
     - A second simulation of all four entries at one point (typ_3p30V_27C, 20 ps, 1 fF), in a
       deck of its own: 109.33, 284.02, 229.84 and 378.15 fJ against 109.28, 284.51, 229.94 and
       378.31 fJ in Liberty, within 0.2 % (the reviewer's deck gave 109.1, 284.2, 230.1 and
       378.9 fJ). Each must lie within 5 %, and a Liberty with the two edge groups exchanged
       misses all four.
     - tests/test_clock_to_q_energy.py; row ``plan:case:clk_fall_energy`` keeps signoff's part
       open with a 'tool:' reason.
   * - R9-5
     - With the CLK and D terms dropped from the held bench's sum, the state CLK = 1, D = 1,
       Q = 0 fell from 1.860 to 1.608 nW at typ_3p30V_125C, and both the 1.35 test and the closed
       form still passed.
     - minor
     - Liberty sums every source, and bench and Liberty agree within 0.995 to 1.005, so that
       state is held to Liberty within 1.05.
     - tests/test_hold_leakage.py, with the factor's limits both ways and the dropped-driver
       figures.
   * - R9-6
     - Building ebhv_detff_cfi_1 alone left the variant's drawing stale, and the weak-high bench
       would extract it.
     - minor
     - A variant whose base is named is drawn again with it.
     - ebhvdetgen.build; CI always builds every cell.
   * - R9-7
     - scripts/ci_times.py kept the first budget table (installs and layout 5 minutes each,
       sign-off groups 10 each) against the plan's 2, 2 and 5, 15 and 25.
     - minor
     - The lines are the plan's now (DR-22).
     - tests/test_ci_times.py; reports/ci_times.md.

Checked and found sound by the same review: every figure of doc/sizing.md, this file and
signoff/pending that it reran on the extracted netlists (weak_high_margin 0.541 to 0.673 V,
write_cfi_margin 0.583 V, write_cfi_margin_fb 0.414 V, held_state_power_cfi 1.86 nW, retention_cfi
0.014 to 0.022 V, power_prediction 0.71 to 1.30 %, the wide-I3 case 0.475 V, the keeper widths of
1.20 and 1.80 um, the closed form 1.916 nW); the held bench checks Q before and after and voids a
run that lost it; Liberty leakage within 0.5 % of the bench at all six corners; ``signoff extract``
refuses a variant whose CDL differs from its drawing; the variant's sign-off; the cut-feedback fault
(3.07 and 3.39 V at the 125 C corners); the weak-high bench measures the inverters that gate the
keepers. Not checked by the review: a whole ``signoff run``, the routed block, the DRC margins of the
keeper drawing beyond a clean run, and a library-only defect carried through the layout.
