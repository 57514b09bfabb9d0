* Stand-in for an inverter whose supply current after the edge decays over 50 ns, as the crowbar behind a
* degraded high does: 10 uA from 1 ns on, falling as exp(-t / 50 ns). Y falls along a fixed ramp from 0.5 ns
* to 2.5 ns.
.subckt ebhv_stubtail_1 A Y VDD VSS
vout y vss pwl(0 3.3 0.5n 3.3 2.5n 0)
btail vdd vss i = time > 1n ? 10u * exp(-(time - 1n) / 50n) : 0
cin a vss 5f
.ends
