# ebhv_detff_cfi_1

ebhv_detff_cfi_1 is a double-edge flip-flop. Q takes the value of D on every rising and every falling edge of CLK. It is 13.44 um wide and 5.04 um high (28 sites of 0.48 um), and its layout is drawn by klayout.db.

ebhv_detff_cfi_1 carries dont_use in every Liberty file, so synthesis never maps a register onto it, and it is instantiated by hand. Yosys's dfflibmap reads clocked_on and ignores clocked_on_also. Without dont_use it would map a posedge register onto the cell, which also stores on the falling edge.

![ebhv_detff_cfi_1 layout](ebhv_detff_cfi_1.png)

## Pins

| Pin | Direction | Function | Capacitance at typ_3p30V_27C (fF) |
|---|---|---|---|
| CLK | input | clock, both edges | 11.8 |
| D | input | data | 12.0 |
| Q | output | IQ (D at the last CLK edge) |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Worst clock-to-Q

The worst clock-to-Q of each CLK edge is taken over the 6 corners and both output edges, at the middle point of the tables (CLK slew 300 ps, output load 20 fF).

| Arc | Delay (ps) | Output edge | Corner |
|---|---|---|---|
| CLK rising edge to Q | 691 | fall | slow_3p00V_125C |
| CLK falling edge to Q | 770 | fall | slow_3p00V_125C |

## Characterisation

The figures below come from the characterisation run make at bad634a and are read from the Liberty files ebhv_typ_3p30V_m40C.lib, ebhv_typ_3p30V_27C.lib, ebhv_typ_3p30V_125C.lib, ebhv_slow_3p00V_m40C.lib, ebhv_slow_3p00V_27C.lib, ebhv_slow_3p00V_125C.lib. Delay, output slew and internal energy are taken at the middle point of the 5 x 5 tables, an input slew of 300 ps and an output load of 20 fF. Setup and hold are taken at the middle point of the 3 x 3 tables, a D slew of 300 ps and a CLK slew of 300 ps.
Rise and fall name the edge of the output, and in setup and hold the edge of D.
The minimum CLK pulses are taken from 50 % to 50 % and store either value of D at CLK slews of 20, 80, 300, 600 and 1000 ps. A shorter pulse can lose the stored bit even where setup and hold are met.
Internal energy is per output edge and leaves out the C V^2 drawn from VDD to charge the load. An input edge also moves charge into or out of VDD through the gate capacitance, so one edge can show a negative energy, and the sum of the two is the energy of a whole cycle.
An input edge that leaves the output unchanged has internal energy on its own pin: a CLK edge with D equal to the stored value, for each stored value, and a D edge at each level of CLK. These are taken at the middle of each pin's slew index.
Leakage is the cell_leakage_power, the mean of the power of all sources over every state of the inputs and the stored bit, each held with its inputs still for 10 s from its logic levels.

| Corner | CLK rising edge to Q rise delay (ps) | CLK rising edge to Q fall delay (ps) | CLK rising edge to Q rise output slew (ps) | CLK rising edge to Q fall output slew (ps) | CLK rising edge to Q rise energy (fJ) | CLK rising edge to Q fall energy (fJ) | CLK falling edge to Q rise delay (ps) | CLK falling edge to Q fall delay (ps) | CLK falling edge to Q rise output slew (ps) | CLK falling edge to Q fall output slew (ps) | CLK falling edge to Q rise energy (fJ) | CLK falling edge to Q fall energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ_3p30V_m40C | 157 | 391 | 136 | 217 | 77.9 | 301 | 277 | 416 | 132 | 218 | 183 | 351 |
| typ_3p30V_27C | 188 | 438 | 158 | 257 | 67.3 | 293 | 307 | 473 | 152 | 260 | 178 | 352 |
| typ_3p30V_125C | 238 | 518 | 192 | 331 | 61.6 | 287 | 356 | 568 | 185 | 335 | 176 | 349 |
| slow_3p00V_m40C | 207 | 505 | 177 | 310 | 35.3 | 208 | 333 | 553 | 173 | 316 | 126 | 254 |
| slow_3p00V_27C | 245 | 576 | 203 | 372 | 32.1 | 208 | 369 | 636 | 198 | 379 | 124 | 258 |
| slow_3p00V_125C | 303 | 691 | 243 | 476 | 31.8 | 210 | 427 | 770 | 238 | 486 | 125 | 258 |

| Corner | D rise setup at CLK rising edge (ps) | D fall setup at CLK rising edge (ps) | D rise hold at CLK rising edge (ps) | D fall hold at CLK rising edge (ps) | D rise setup at CLK falling edge (ps) | D fall setup at CLK falling edge (ps) | D rise hold at CLK falling edge (ps) | D fall hold at CLK falling edge (ps) | Minimum CLK high pulse (ps) | Minimum CLK low pulse (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ_3p30V_m40C | 309 | 84.7 | -45.9 | -19.7 | 160 | 201 | -66.2 | -7.19 | 130 | 410 |
| typ_3p30V_27C | 339 | 89.7 | -55.6 | -14.1 | 182 | 212 | -77.5 | -0.938 | 165 | 430 |
| typ_3p30V_125C | 389 | 96.6 | -60.9 | -1.25 | 218 | 225 | -92.2 | 20.3 | 235 | 460 |
| slow_3p00V_m40C | 335 | 96.9 | -41.6 | -36.9 | 174 | 236 | -79.1 | -106 | 180 | 520 |
| slow_3p00V_27C | 369 | 101 | -54.7 | -29.7 | 197 | 248 | -89.7 | -85.3 | 230 | 535 |
| slow_3p00V_125C | 424 | 108 | -69.7 | -17.8 | 236 | 262 | -104 | -49.4 | 315 | 560 |

| Corner | CLK when !D&!Q rise energy (fJ) | CLK when !D&!Q fall energy (fJ) | CLK when D&Q rise energy (fJ) | CLK when D&Q fall energy (fJ) |
|---|---|---|---|---|
| typ_3p30V_m40C | 15.5 | 131 | 17.1 | 136 |
| typ_3p30V_27C | 12.0 | 127 | 13.6 | 133 |
| typ_3p30V_125C | 8.96 | 125 | 10.4 | 130 |
| slow_3p00V_m40C | 2.94 | 94.1 | 4.70 | 97.7 |
| slow_3p00V_27C | 1.84 | 93.2 | 3.63 | 96.7 |
| slow_3p00V_125C | 1.18 | 93.2 | 2.86 | 96.8 |

| Corner | D when !CLK rise energy (fJ) | D when !CLK fall energy (fJ) | D when CLK rise energy (fJ) | D when CLK fall energy (fJ) |
|---|---|---|---|---|
| typ_3p30V_m40C | 6.07 | 136 | 22.6 | 124 |
| typ_3p30V_27C | 0.377 | 133 | 16.7 | 120 |
| typ_3p30V_125C | -5.45 | 131 | 10.8 | 118 |
| slow_3p00V_m40C | -12.2 | 91.8 | 0.532 | 82.2 |
| slow_3p00V_27C | -15.2 | 91.4 | -2.57 | 81.8 |
| slow_3p00V_125C | -17.5 | 92.5 | -4.82 | 82.8 |

| Corner | CLK capacitance (fF) | D capacitance (fF) | Leakage (pW) |
|---|---|---|---|
| typ_3p30V_m40C | 11.7 | 11.9 | 309000 |
| typ_3p30V_27C | 11.8 | 12.0 | 505000 |
| typ_3p30V_125C | 11.8 | 12.1 | 3880000 |
| slow_3p00V_m40C | 11.3 | 11.5 | 127000 |
| slow_3p00V_27C | 11.3 | 11.5 | 97500 |
| slow_3p00V_125C | 11.4 | 11.6 | 1330000 |

## Power

The energy of one CLK period is predicted from the Liberty files for the pattern of the clocked power bench: D toggles at half the clock rate, so that Q rises at a rising CLK edge and falls at a falling one, and the two other edges find D equal to the stored value. The CLK slew is 80 ps, the D slew 300 ps and the load 5 fF. The figure holds the internal energy of every edge, the C V^2 that charges the load and the leakage of the states held. Liberty leakage is the DC value of each held state, so a current that a state draws for a while after each write is not in it.

| Corner | 1 MHz (pJ) | 10 MHz (pJ) | 100 MHz (pJ) |
|---|---|---|---|
| typ_3p30V_m40C | 0.476 | 0.337 | 0.323 |
| typ_3p30V_27C | 0.572 | 0.345 | 0.322 |
| typ_3p30V_125C | 2.26 | 0.515 | 0.340 |
| slow_3p00V_m40C | 0.293 | 0.236 | 0.230 |
| slow_3p00V_27C | 0.281 | 0.237 | 0.232 |
| slow_3p00V_125C | 0.901 | 0.302 | 0.242 |

The row power_prediction, which compares this prediction with the supply power that the bench measures at 1 and 10 MHz, is open, and signoff/pending gives the measured ratios.

This page is generated by ebhvdetgen.datasheet from the Liberty files.
