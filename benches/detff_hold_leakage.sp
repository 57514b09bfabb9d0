* ebhv_detff_cfi_1 held for 10 ms with Q = 0 clocked in and CLK stopped high, for the supply current at the end
.lib cornerMOShv.lib @MODEL@
.include @NETLIST@
.temp @TEMP@
.options method=gear reltol=1e-4 abstol=1e-15 gmin=1e-15
.param vdd=@VDD@
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 pwl(0 0 10n 0 10.1n {vdd})
VD d 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
X1 clk d q vdd vss ebhv_detff_cfi_1
.tran 1n 10m 0 1u
.meas tran q_end find v(q) at=10m
.meas tran x_end find v(x1.x) at=10m
.meas tran i_end find i(VDD) at=10m
.end
