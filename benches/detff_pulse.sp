* ebhv_detff_cfi_1 after one CLK pulse: a first CLK edge writes the old value, D moves, one pulse must store it
* The checker writes a top deck with the corner's models, the extracted netlist and these parameters, then
* includes this deck. Times are in seconds, levels (clk0, target) are 0 or 1, shares run from 0 to 1.
*   vdd cload tstep tstop tjudge
*   clk0 twrite wramp        CLK starts at clk0, the pulse level, and leaves it at twrite
*   tdata                    D moves from the old value to the target with its 50 % at tdata
*   tp0 tp1 tp2 tp3          corners of the pulse, which reaches the share top1 of the swing at tp1 and top2
*   top1 top2                at tp2 (both 1, unless the pulse is a triangle that stops short of the rail)
xdut clk d q vdd vss ebhv_detff_cfi_1
.param clk1={1 - clk0} old={1 - target}
.param level1={(clk1 + (clk0 - clk1) * top1) * vdd} level2={(clk1 + (clk0 - clk1) * top2) * vdd}
VDD vdd 0 {vdd}
VSS vss 0 0

* CLOCK AND DATA
VCLK clk 0 pwl(0 {clk0 * vdd} {twrite} {clk0 * vdd} {twrite + wramp} {clk1 * vdd}
+ {tp0} {clk1 * vdd} {tp1} {level1} {tp2} {level2} {tp3} {clk1 * vdd})
VD d 0 pwl(0 {old * vdd} {tdata - wramp / 2} {old * vdd} {tdata + wramp / 2} {target * vdd})
CQ q 0 {cload}

* STARTING STATE
* Q holds the target, so the first edge has to write the old value. The path that drives x holds Q
* through P2 or P4, the other one follows D.
.ic v(q)={target * vdd} v(xdut.x)={old * vdd} v(xdut.fb)={target * vdd} v(xdut.clkb)={clk1 * vdd}
.ic v(xdut.a1)={(clk1 * old + clk0 * target) * vdd} v(xdut.b1)={(1 - clk1 * old - clk0 * target) * vdd}
.ic v(xdut.a2)={(clk0 * old + clk1 * target) * vdd} v(xdut.b2)={(1 - clk0 * old - clk1 * target) * vdd}

.tran {tstep} {tstop} 0 {tstep}
.meas tran q_start find v(q) at={twrite / 2}
.meas tran q_before find v(q) at={tp0}
.meas tran q_judged find v(q) at={tjudge}
.end
