# ebhv_detff_cfi_1

ebhv_detff_cfi_1 is a double-edge flip-flop. Q takes the value of D on every rising and every falling edge of CLK. It is 15.36 um wide and 5.04 um high (32 sites of 0.48 um, 77.414 um2), holds 23 transistors, and its layout is drawn by klayout.db.

ebhv_detff_cfi_1 carries dont_use in every Liberty file, so synthesis never maps a register onto it, and it is instantiated by hand. Yosys's dfflibmap reads clocked_on and ignores clocked_on_also. Without dont_use it would map a posedge register onto the cell, which also stores on the falling edge.

![ebhv_detff_cfi_1 layout](ebhv_detff_cfi_1.png)

## Pins

| Pin | Direction | Function | Capacitance at typ_3p30V_27C (fF) |
|---|---|---|---|
| CLK | input | clock, both edges | 11.8 |
| D | input | data | 13.4 |
| Q | output | IQ (D at the last CLK edge) |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Worst clock-to-Q

The worst clock-to-Q of each CLK edge is taken over the 6 corners and both output edges, at the middle point of the tables (CLK slew 300 ps, output load 20 fF).

| Arc | Delay (ps) | Output edge | Corner |
|---|---|---|---|
| CLK rising edge to Q | 583 | fall | slow_3p00V_125C |
| CLK falling edge to Q | 665 | fall | slow_3p00V_125C |

## Characterisation

The figures below come from the characterisation run make at 572bcfd and are read from the Liberty files ebhv_typ_3p30V_m40C.lib, ebhv_typ_3p30V_27C.lib, ebhv_typ_3p30V_125C.lib, ebhv_slow_3p00V_m40C.lib, ebhv_slow_3p00V_27C.lib, ebhv_slow_3p00V_125C.lib. Delay, output slew and internal energy are taken at the middle point of the 5 x 5 tables, an input slew of 300 ps and an output load of 20 fF. Setup and hold are taken at the middle point of the 3 x 3 tables, a D slew of 300 ps and a CLK slew of 300 ps.
Rise and fall name the edge of the output, and in setup and hold the edge of D.
The minimum CLK pulses are taken from 50 % to 50 % and store either value of D at CLK slews of 20, 80, 300, 600 and 1000 ps. A shorter pulse can lose the stored bit even where setup and hold are met.
Internal energy is per output edge and leaves out the C V^2 drawn from VDD to charge the load. An input edge also moves charge into or out of VDD through the gate capacitance, so one edge can show a negative energy, and the sum of the two is the energy of a whole cycle.
An input edge that leaves the output unchanged has internal energy on its own pin: a CLK edge with D equal to the stored value, for each stored value, and a D edge at each level of CLK. These are taken at the middle of each pin's slew index.
Leakage is the cell_leakage_power, the mean of the power of all sources over every state of the inputs and the stored bit, each held with its inputs still for 10 s from its logic levels.

| Corner | CLK rising edge to Q rise delay (ps) | CLK rising edge to Q fall delay (ps) | CLK rising edge to Q rise output slew (ps) | CLK rising edge to Q fall output slew (ps) | CLK rising edge to Q rise energy (fJ) | CLK rising edge to Q fall energy (fJ) | CLK falling edge to Q rise delay (ps) | CLK falling edge to Q fall delay (ps) | CLK falling edge to Q rise output slew (ps) | CLK falling edge to Q fall output slew (ps) | CLK falling edge to Q rise energy (fJ) | CLK falling edge to Q fall energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ_3p30V_m40C | 235 | 360 | 138 | 157 | 151 | 383 | 339 | 385 | 136 | 157 | 257 | 398 |
| typ_3p30V_27C | 276 | 399 | 160 | 181 | 145 | 362 | 379 | 433 | 158 | 184 | 254 | 395 |
| typ_3p30V_125C | 339 | 464 | 195 | 226 | 144 | 347 | 448 | 513 | 195 | 231 | 258 | 399 |
| slow_3p00V_m40C | 300 | 446 | 178 | 199 | 97.3 | 268 | 413 | 495 | 177 | 204 | 185 | 294 |
| slow_3p00V_27C | 347 | 498 | 204 | 231 | 95.1 | 259 | 462 | 560 | 204 | 238 | 185 | 296 |
| slow_3p00V_125C | 420 | 583 | 247 | 287 | 97.9 | 254 | 544 | 665 | 247 | 297 | 190 | 303 |

| Corner | D rise setup at CLK rising edge (ps) | D fall setup at CLK rising edge (ps) | D rise hold at CLK rising edge (ps) | D fall hold at CLK rising edge (ps) | D rise setup at CLK falling edge (ps) | D fall setup at CLK falling edge (ps) | D rise hold at CLK falling edge (ps) | D fall hold at CLK falling edge (ps) | Minimum CLK high pulse (ps) | Minimum CLK low pulse (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ_3p30V_m40C | 263 | 163 | -5.31 | -42.5 | 166 | 264 | -70.9 | -162 | 155 | 430 |
| typ_3p30V_27C | 295 | 164 | 3.12 | -29.1 | 190 | 271 | -82.2 | -139 | 175 | 440 |
| typ_3p30V_125C | 351 | 171 | 69.7 | -2.81 | 230 | 279 | -93.8 | -2.19 | 240 | 455 |
| slow_3p00V_m40C | 300 | 170 | 7.50 | -46.2 | 188 | 296 | -84.7 | -211 | 260 | 520 |
| slow_3p00V_27C | 338 | 176 | 63.1 | -31.2 | 214 | 303 | -94.4 | -185 | 280 | 530 |
| slow_3p00V_125C | 399 | 189 | 141 | -6.56 | 259 | 313 | -106 | -65.9 | 330 | 545 |

| Corner | CLK when !D&!Q rise energy (fJ) | CLK when !D&!Q fall energy (fJ) | CLK when D&Q rise energy (fJ) | CLK when D&Q fall energy (fJ) |
|---|---|---|---|---|
| typ_3p30V_m40C | 20.7 | 127 | 13.8 | 141 |
| typ_3p30V_27C | 17.3 | 123 | 10.3 | 137 |
| typ_3p30V_125C | 14.3 | 121 | 7.28 | 135 |
| slow_3p00V_m40C | 7.34 | 90.9 | 1.82 | 102 |
| slow_3p00V_27C | 6.24 | 89.9 | 0.678 | 101 |
| slow_3p00V_125C | 5.62 | 90.0 | -0.110 | 101 |

| Corner | D when !CLK rise energy (fJ) | D when !CLK fall energy (fJ) | D when CLK rise energy (fJ) | D when CLK fall energy (fJ) |
|---|---|---|---|---|
| typ_3p30V_m40C | 26.2 | 186 | 36.3 | 177 |
| typ_3p30V_27C | 18.4 | 176 | 28.5 | 167 |
| typ_3p30V_125C | 10.6 | 167 | 20.7 | 157 |
| slow_3p00V_m40C | 2.95 | 129 | 10.8 | 122 |
| slow_3p00V_27C | -1.29 | 124 | 6.53 | 116 |
| slow_3p00V_125C | -4.67 | 119 | 3.19 | 112 |

| Corner | CLK capacitance (fF) | D capacitance (fF) | Leakage (pW) |
|---|---|---|---|
| typ_3p30V_m40C | 11.8 | 13.5 | 0.284 |
| typ_3p30V_27C | 11.8 | 13.4 | 4.30 |
| typ_3p30V_125C | 11.9 | 13.2 | 1550 |
| slow_3p00V_m40C | 11.4 | 12.8 | 0.0920 |
| slow_3p00V_27C | 11.4 | 12.6 | 0.594 |
| slow_3p00V_125C | 11.5 | 12.5 | 457 |

## Power

The energy of one CLK period is predicted from the Liberty files for the pattern of the clocked power bench: D toggles at half the clock rate, so that Q rises at a rising CLK edge and falls at a falling one, and the two other edges find D equal to the stored value. The CLK slew is 80 ps, the D slew 300 ps and the load 5 fF. The figure holds the internal energy of every edge, the C V^2 that charges the load and the leakage of the states held. Liberty leakage is the DC value of each held state, so a current that a state draws for a while after each write is not in it.

| Corner | 1 MHz (pJ) | 10 MHz (pJ) | 100 MHz (pJ) |
|---|---|---|---|
| typ_3p30V_m40C | 0.420 | 0.420 | 0.420 |
| typ_3p30V_27C | 0.414 | 0.414 | 0.414 |
| typ_3p30V_125C | 0.419 | 0.418 | 0.417 |
| slow_3p00V_m40C | 0.308 | 0.308 | 0.308 |
| slow_3p00V_27C | 0.307 | 0.307 | 0.307 |
| slow_3p00V_125C | 0.313 | 0.313 | 0.313 |

The row power_prediction of the sign-off holds this prediction within 15 % of the supply power that the bench measures at 1 and 10 MHz, at every corner.

This page is generated by ebhvdetgen.datasheet from the Liberty files.
