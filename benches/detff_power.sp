* ebhv_detff_cfi_1 average supply power with a clock of 1 MHz and of 10 MHz and data at half the clock rate
* One copy runs at each clock rate from a supply of its own. CLK starts low and rises at period / 2. In every two
* periods D rises in the middle of a low phase and falls in the middle of a high phase, so that Q rises at a
* rising CLK edge and falls at a falling one, and the two other CLK edges find D equal to Q. The edges use the
* Liberty index points that ebhvdetgen.power reads (CLK 80 ps and D 300 ps, 20 to 80 %, Q on 5 fF).
* Power is averaged over two data periods after one data period of warm-up. The time step is free up to
* 0.5 ns between edges (at 1 ns ngspice stopped on a time step too small at a 10 MHz edge), and the source breakpoints and the truncation error control shorten it at every edge.
.param vdd={vdd} clk_slew=0.08n d_slew=0.3n load=5f
.param clk_ramp={clk_slew / 0.6} d_ramp={d_slew / 0.6}
.param slow=1u fast=100n
.csparam supply={vdd}
.csparam clk_slew={clk_slew}
.csparam d_slew={d_slew}
.csparam load={load}
.csparam slow={slow}
.csparam fast={fast}
VDD1 vdd1 0 {vdd}
VDD10 vdd10 0 {vdd}
VSS vss 0 0

* CLOCKS
VCLK1 clk1 0 pulse(0 {vdd} {slow / 2} {clk_ramp} {clk_ramp} {slow / 2 - clk_ramp} {slow})
VCLK10 clk10 0 pulse(0 {vdd} {fast / 2} {clk_ramp} {clk_ramp} {fast / 2 - clk_ramp} {fast})

* DATA
* D rises a quarter period in, in the low phase, and falls seven quarters in, in the high phase.
VD1 d1 0 pulse(0 {vdd} {slow / 4 - d_ramp / 2} {d_ramp} {d_ramp} {1.5 * slow - d_ramp} {2 * slow})
VD10 d10 0 pulse(0 {vdd} {fast / 4 - d_ramp / 2} {d_ramp} {d_ramp} {1.5 * fast - d_ramp} {2 * fast})

X1 clk1 d1 q1 vdd1 vss ebhv_detff_cfi_1
X10 clk10 d10 q10 vdd10 vss ebhv_detff_cfi_1
C1 q1 0 {load}
C10 q10 0 {load}

* STARTING STATE
* CLK low, D low and Q low; the warm-up writes both values before the average starts.
.ic v(x1.clkb)={vdd} v(x1.a1)=0 v(x1.b1)={vdd} v(x1.a2)=0 v(x1.b2)={vdd} v(x1.x)={vdd} v(x1.fb)=0 v(q1)=0
.ic v(x10.clkb)={vdd} v(x10.a1)=0 v(x10.b1)={vdd} v(x10.a2)=0 v(x10.b2)={vdd} v(x10.x)={vdd} v(x10.fb)=0 v(q10)=0

.options method=gear reltol=1e-4 abstol=1e-12
.control
let from = 2 * slow
let stop = 6 * slow
tran 0.5n $&stop 0 0.5n
meas tran charge_slow integ i(vdd1) from=$&from to=$&stop
meas tran charge_fast integ i(vdd10) from=$&from to=$&stop
let power_1mhz_uw = -supply * charge_slow / (stop - from) * 1e6
let power_10mhz_uw = -supply * charge_fast / (stop - from) * 1e6
let clk_slew_ps = clk_slew * 1e12
let d_slew_ps = d_slew * 1e12
let load_ff = load * 1e15
let slow_ns = slow * 1e9
let fast_ns = fast * 1e9
print power_1mhz_uw power_10mhz_uw
print clk_slew_ps d_slew_ps load_ff slow_ns fast_ns
print power_1mhz_uw power_10mhz_uw clk_slew_ps d_slew_ps load_ff slow_ns fast_ns > power.txt
.endc
.end
