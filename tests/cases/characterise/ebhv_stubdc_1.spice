* Stand-in for an inverter at DC: Y = 3.3 V - A, and 1 Mohm across the supply.
.subckt ebhv_stubdc_1 A Y VDD VSS
bout y vss v = 3.3 - v(a, vss)
rsupply vdd vss 1meg
.ends
