* Stand-in for an inverter: Y falls along a fixed ramp from 0.5 ns to 2.5 ns whatever A does.
* A 1 Mohm resistor across the supply and 5 fF on A give a supply energy and an input charge known in advance.
.subckt ebhv_stub_1 A Y VDD VSS
vout y vss pwl(0 3.3 0.5n 3.3 2.5n 0)
rsupply vdd vss 1meg
cin a vss 5f
.ends
