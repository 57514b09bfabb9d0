* Stand-in for a buffer: Y rises along a fixed ramp from 0.5 ns to 2.5 ns, the load charged by the ideal source.
.subckt ebhv_stubrise_1 A Y VDD VSS
vout y vss pwl(0 0 0.5n 0 2.5n 3.3)
rsupply vdd vss 1meg
ipulse vdd vss pwl(0 0 1n 0 1.1n 10u 1.3n 10u 1.4n 0)
cin a vss 5f
.ends
