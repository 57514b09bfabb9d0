* Stand-in for an inverter: Y falls along a fixed ramp from 0.5 ns to 2.5 ns whatever A does.
* A 1 Mohm resistor across the supply, a 10 uA pulse from VDD lasting 0.3 ns at full height (9.9 fJ)
* and 5 fF on A give a held current, a switching energy and an input charge known in advance.
.subckt ebhv_stub_1 A Y VDD VSS
vout y vss pwl(0 3.3 0.5n 3.3 2.5n 0)
rsupply vdd vss 1meg
ipulse vdd vss pwl(0 0 1n 0 1.1n 10u 1.3n 10u 1.4n 0)
cin a vss 5f
.ends
