Written by scripts/ci_times.py from the stage times of one .ci/run at commit 51d7b0b, with 2 cores available to it.

| Stage | Wall time (s) | Budget (s) | Within | Exit |
|---|---|---|---|---|
| install | 27 | 300 | yes | 0 |
| build | 3 | 300 | yes | 0 |
| characterise | 436 | 900 | yes | 0 |
| pytest | 109 | 120 | yes | 0 |
| fallback | 22 | 120 | yes | 0 |
| signoff | 199 | 1800 | yes | 0 |
| total | 796 | 3600 | yes | |

Characterisation by corner (ngspice seconds add up the runs of the corner, which share the cores):

| Corner | Points | ngspice (s) |
|---|---|---|
| typ_3p30V_m40C | 594 | 137.8 |
| typ_3p30V_27C | 594 | 162.6 |
| typ_3p30V_125C | 594 | 143.4 |
| slow_3p00V_m40C | 594 | 139.1 |
| slow_3p00V_27C | 594 | 146.8 |
| slow_3p00V_125C | 594 | 137.7 |
