Written by scripts/ci_times.py from the stage times of one .ci/run at commit 4f75bb2, with 2 cores available to it.

| Stage | Wall time (s) | Budget (s) | Within | Exit |
|---|---|---|---|---|
| install | 27 | 300 | yes | 0 |
| build | 2 | 300 | yes | 0 |
| characterise | 8 | 900 | yes | 0 |
| pytest | 25 | 120 | yes | 0 |
| fallback | 14 | 120 | yes | 0 |
| signoff | 22 | 1800 | yes | 0 |
| total | 98 | 3600 | yes | |

Characterisation by corner (ngspice seconds add up the runs of the corner, which share the cores):

| Corner | Points | ngspice (s) |
|---|---|---|
| typ_3p30V_m40C | 54 | 2.2 |
| typ_3p30V_27C | 54 | 2.0 |
| typ_3p30V_125C | 54 | 2.1 |
| slow_3p00V_m40C | 54 | 1.9 |
| slow_3p00V_27C | 54 | 2.1 |
| slow_3p00V_125C | 54 | 1.9 |
