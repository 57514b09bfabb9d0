* ebhv_inv_1 at one table point, for comparison with its Verilog delays and Liberty energy
.lib cornerMOShv.lib @MODEL@
.include @NETLIST@
.temp @TEMP@
.options method=gear reltol=1e-4 abstol=1e-12
.param vdd=@VDD@ ramp=@RAMP@ load=@LOAD@
VDD vdd 0 {vdd}
VSS vss 0 0
VA a 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 11n {vdd} {11n + ramp} 0)
X1 a y vdd vss ebhv_inv_1
CL y 0 {load}
.tran 1p 21n 0 2p
.meas tran a_rise when v(a)={vdd / 2} rise=1
.meas tran y_fall when v(y)={vdd / 2} fall=1
.meas tran a_fall when v(a)={vdd / 2} fall=1
.meas tran y_rise when v(y)={vdd / 2} rise=1
.meas tran y_low find v(y) at=10.9n
.meas tran y_high find v(y) at=20.9n
.meas tran q_rise integ i(VDD) from=11n to=21n
.end
