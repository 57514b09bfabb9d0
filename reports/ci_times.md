Written by scripts/ci_times.py from the stage times of one .ci/run at commit a1c2568, with 2 cores available to it.

| Stage | Wall time (s) | Budget (s) | Within | Exit |
|---|---|---|---|---|
| install | 26 | 300 | yes | 0 |
| build | 2 | 300 | yes | 0 |
| characterise | 8 | 900 | yes | 0 |
| pytest | 27 | 120 | yes | 0 |
| fallback | 13 | 120 | yes | 0 |
| signoff | 21 | 1800 | yes | 0 |
| total | 97 | 3600 | yes | |

Characterisation by corner (ngspice seconds add up the runs of the corner, which share the cores):

| Corner | Points | ngspice (s) |
|---|---|---|
| typ_3p30V_m40C | 54 | 2.1 |
| typ_3p30V_27C | 54 | 1.9 |
| typ_3p30V_125C | 54 | 2.0 |
| slow_3p00V_m40C | 54 | 1.9 |
| slow_3p00V_27C | 54 | 2.0 |
| slow_3p00V_125C | 54 | 2.0 |
