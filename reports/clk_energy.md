# Energy of ebhv_detff_cfi_1 against sign-off

Written by ebhvdetgen.energyratio from build/signoff/ebhv/report.json, the report of one `signoff run` (signoff 1.6c). Run: signoff run at de4d4fd on the build of make at 572bcfd.

We read the 18 energy items of ebhv_detff_cfi_1 in the arcs check and ran no simulation. Ours is rise_power plus fall_power of the Liberty table at the point given, and ngspice is the energy that signoff's simulation draws from the supplies beyond leakage and the load's C V^2. The ratio is ours over ngspice, given against each end where signoff reports a range. Status is signoff's verdict on the item.

| Corner | Pin | From | When | Slew, load | Ours (fJ) | ngspice (fJ) | Ratio | Status |
|---|---|---|---|---|---|---|---|---|
| typ_3p30V_m40C | CLK | CLK | D&Q | 20 ps, 1 fF | 106.1 | 106.1 | 1.00 | pass |
| typ_3p30V_m40C | D | D | !CLK | 50 ps, 1 fF | 104 | 103.3 | 1.01 | pass |
| typ_3p30V_m40C | Q | CLK | CLK | 20 ps, 1 fF | 389.6 | 389.4 | 1.00 | pass |
| typ_3p30V_27C | CLK | CLK | D&Q | 20 ps, 1 fF | 107.1 | 107.1 | 1.00 | pass |
| typ_3p30V_27C | D | D | CLK | 50 ps, 1 fF | 103.4 | 102.5 | 1.01 | pass |
| typ_3p30V_27C | Q | CLK | CLK | 20 ps, 1 fF | 393.8 | 393.6 | 1.00 | pass |
| typ_3p30V_125C | CLK | CLK | !D&!Q | 20 ps, 1 fF | 104.3 | 104.3 | 1.00 | pass |
| typ_3p30V_125C | D | D | !CLK | 50 ps, 1 fF | 106 | 105.1 | 1.01 | pass |
| typ_3p30V_125C | Q | CLK | !CLK | 20 ps, 1 fF | 631.3 | 413.1 | 1.53 | pass |
| slow_3p00V_m40C | CLK | CLK | D&Q | 20 ps, 1 fF | 86.42 | 86.43 | 1.00 | pass |
| slow_3p00V_m40C | D | D | CLK | 50 ps, 1 fF | 74.88 | 74.09 | 1.01 | pass |
| slow_3p00V_m40C | Q | CLK | !CLK | 20 ps, 1 fF | 464.5 | 298.3 | 1.56 | pass |
| slow_3p00V_27C | CLK | CLK | D&Q | 20 ps, 1 fF | 87.4 | 87.37 | 1.00 | pass |
| slow_3p00V_27C | D | D | !CLK | 50 ps, 1 fF | 75.15 | 74.45 | 1.01 | pass |
| slow_3p00V_27C | Q | CLK | !CLK | 20 ps, 1 fF | 472.1 | 301.9 | 1.56 | pass |
| slow_3p00V_125C | CLK | CLK | !D&!Q | 20 ps, 1 fF | 85.85 | 85.84 | 1.00 | pass |
| slow_3p00V_125C | D | D | !CLK | 50 ps, 1 fF | 78.51 | 77.77 | 1.01 | pass |
| slow_3p00V_125C | Q | CLK | !CLK | 20 ps, 1 fF | 489.7 | 316.7 | 1.55 | pass |

## CLK to Q

Ratio of the CLK-to-Q energy (item ebhv_detff_cfi_1/CORNER/energy/Q) at each corner:

- typ_3p30V_m40C: 1.00
- typ_3p30V_27C: 1.00
- typ_3p30V_125C: 1.53
- slow_3p00V_m40C: 1.56
- slow_3p00V_27C: 1.56
- slow_3p00V_125C: 1.55

Over the corners it lies between 1.00 (typ_3p30V_27C) and 1.56 (slow_3p00V_27C).
