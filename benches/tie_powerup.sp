* ebhv_tie_1 power-up: VDD ramps from 0 over 10 us, HI must follow it and LO must stay low
.lib cornerMOShv.lib @MODEL@
.include @NETLIST@
.temp @TEMP@
.options maxstep=10n
VDD vdd 0 pwl(0 0 10u @VDD@)
X1 hi lo vdd 0 ebhv_tie_1
C1 hi 0 5f
C2 lo 0 5f
.control
tran 10n 20u
meas tran vdd_ramp find v(vdd) at=5u
meas tran hi_ramp find v(hi) at=5u
meas tran lo_ramp find v(lo) at=5u
meas tran vdd_end find v(vdd) at=20u
meas tran hi_end find v(hi) at=20u
meas tran lo_end find v(lo) at=20u
.endc
.end
