* ebhv_detff_cfi_1 storing D on a rising CLK edge at one setup or hold point of its Liberty
.lib cornerMOShv.lib @MODEL@
.include @NETLIST@
.temp @TEMP@
.options method=gear reltol=1e-4 abstol=1e-12
.param vdd=@VDD@ dramp=@DATA_RAMP@ cramp=@CLOCK_RAMP@ rise=@DATA_RISE@ fall=@DATA_FALL@ edge=@EDGE@
VDD vdd 0 {vdd}
VSS vss 0 0

* CLK falls at 1 ns to store the low D, then rises with its 50 % point at edge
VCLK clk 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 {edge - cramp / 2} 0 {edge + cramp / 2} {vdd})

* D rises with its 50 % point at rise and falls again at fall, each a straight ramp
VD d 0 pwl(0 0 {rise - dramp / 2} 0 {rise + dramp / 2} {vdd} {fall - dramp / 2} {vdd} {fall + dramp / 2} 0)

X1 clk d q vdd vss ebhv_detff_cfi_1
CQ q 0 @LOAD@

.tran 1p @STOP@ 0 5p
.meas tran q_before find v(q) at=@BEFORE@
.meas tran q_after find v(q) at=@AFTER@
.end
