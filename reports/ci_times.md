Written by scripts/ci_times.py from the stage times of one .ci/run at commit 18a17e5, with 2 cores available to it.

| Stage | Wall time (s) | Budget (s) | Within | Exit |
|---|---|---|---|---|
| install | 29 | 300 | yes | 0 |
| build | 2 | 300 | yes | 0 |
| characterise | 409 | 900 | yes | 0 |
| pytest | 104 | 120 | yes | 0 |
| fallback | 18 | 120 | yes | 0 |
| signoff | 181 | 1800 | yes | 0 |
| total | 743 | 3600 | yes | |

Characterisation by corner (ngspice seconds add up the runs of the corner, which share the cores):

| Corner | Points | ngspice (s) |
|---|---|---|
| typ_3p30V_m40C | 594 | 143.9 |
| typ_3p30V_27C | 594 | 134.9 |
| typ_3p30V_125C | 594 | 132.8 |
| slow_3p00V_m40C | 594 | 139.1 |
| slow_3p00V_27C | 594 | 133.9 |
| slow_3p00V_125C | 594 | 128.0 |
