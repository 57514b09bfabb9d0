* Stand-in for an inverter whose held supply current is 3 uA with Y high and 1 uA with Y low.
* Y falls along a fixed ramp from 0.5 ns to 2.5 ns, and the 10 uA pulse of ebhv_stub_1 (9.9 fJ) comes on top.
.subckt ebhv_stubheld_1 A Y VDD VSS
vout y vss pwl(0 3.3 0.5n 3.3 2.5n 0)
bheld vdd vss i = 1u + 2u * v(y, vss) / 3.3
ipulse vdd vss pwl(0 0 1n 0 1.1n 10u 1.3n 10u 1.4n 0)
cin a vss 5f
.ends
