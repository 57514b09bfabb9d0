Written by scripts/ci_times.py from the stage times of one .ci/run at commit 1c0b783, with 2 cores available to it.

| Stage | Wall time (s) | Budget (s) | Within | Exit |
|---|---|---|---|---|
| install | 30 | 300 | yes | 0 |
| build | 2 | 300 | yes | 0 |
| characterise | 433 | 900 | yes | 0 |
| pytest | 118 | 120 | yes | 0 |
| fallback | 16 | 120 | yes | 0 |
| signoff | 198 | 1800 | yes | 0 |
| total | 797 | 3600 | yes | |

Characterisation by corner (ngspice seconds add up the runs of the corner, which share the cores):

| Corner | Points | ngspice (s) |
|---|---|---|
| typ_3p30V_m40C | 594 | 144.9 |
| typ_3p30V_27C | 594 | 142.8 |
| typ_3p30V_125C | 594 | 131.6 |
| slow_3p00V_m40C | 594 | 148.7 |
| slow_3p00V_27C | 594 | 144.6 |
| slow_3p00V_125C | 594 | 145.9 |
