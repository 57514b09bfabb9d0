Written by scripts/ci_times.py from the stage times of one .ci/run at commit 7efc816, with 2 cores available to it.

| Stage | Wall time (s) | Budget (s) | Within | Exit |
|---|---|---|---|---|
| install | 31 | 120 | yes | 0 |
| build | 3 | 120 | yes | 0 |
| characterise | 791 | 900 | yes | 0 |
| block | 4 | 300 | yes | 0 |
| pytest | 123 | 180 | yes | 0 |
| constcheck | 29 | 120 | yes | 0 |
| clocktoq | 3 | 60 | yes | 0 |
| fallback | 14 | 120 | yes | 0 |
| variants | 14 | 120 | yes | 0 |
| signoff | 343 | 1560 | yes | 0 |
| total | 1355 | 3600 | yes | |

Characterisation by corner (ngspice seconds add up the runs of the corner, which share the cores):

| Corner | Points | ngspice (s) |
|---|---|---|
| typ_3p30V_m40C | 1041 | 274.1 |
| typ_3p30V_27C | 1044 | 262.4 |
| typ_3p30V_125C | 1049 | 250.5 |
| slow_3p00V_m40C | 1039 | 265.8 |
| slow_3p00V_27C | 1041 | 264.8 |
| slow_3p00V_125C | 1043 | 259.2 |

Sign-off by the plan's groups (seconds of signoff's own checks, which run side by side, so the groups add up to more than the stage):

| Group | Checks | Time (s) | Budget (s) | Within |
|---|---|---|---|---|
| drawn | drc, abutment, lvs, pex, lef, original, routed | 77.7 | 300 | yes |
| resimulation | logic, liberty, arcs | 374.7 | 900 | yes |
| benches | spec, faults | 341.8 | 1500 | yes |

Bench runs of the spec check (deck written to log written, summed over the corners):

| Bench | Runs | ngspice (s) |
|---|---|---|
| held | 6 | 45.6 |
| power | 6 | 90.2 |
| retention | 6 | 90.1 |
| weakhigh | 6 | 50.1 |
| write | 6 | 220.5 |
