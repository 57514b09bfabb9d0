Written by scripts/ci_times.py from the stage times of one .ci/run at commit 2282dc5, with 2 cores available to it.

| Stage | Wall time (s) | Budget (s) | Within | Exit |
|---|---|---|---|---|
| install | 25 | 120 | yes | 0 |
| build | 3 | 120 | yes | 0 |
| characterise | 796 | 900 | yes | 0 |
| block | 5 | 300 | yes | 0 |
| pytest | 127 | 180 | yes | 0 |
| constcheck | 28 | 120 | yes | 0 |
| clocktoq | 3 | 60 | yes | 0 |
| fallback | 15 | 120 | yes | 0 |
| variants | 13 | 120 | yes | 0 |
| signoff | 343 | 1560 | yes | 0 |
| total | 1358 | 3600 | yes | |

Characterisation by corner (ngspice seconds add up the runs of the corner, which share the cores):

| Corner | Points | ngspice (s) |
|---|---|---|
| typ_3p30V_m40C | 1041 | 275.9 |
| typ_3p30V_27C | 1044 | 263.7 |
| typ_3p30V_125C | 1049 | 256.4 |
| slow_3p00V_m40C | 1039 | 261.7 |
| slow_3p00V_27C | 1041 | 273.3 |
| slow_3p00V_125C | 1043 | 255.6 |

Sign-off by the plan's groups (seconds of signoff's own checks, which run side by side, so the groups add up to more than the stage):

| Group | Checks | Time (s) | Budget (s) | Within |
|---|---|---|---|---|
| drawn | drc, abutment, lvs, pex, lef, original, routed | 103.3 | 300 | yes |
| resimulation | logic, liberty, arcs | 361.6 | 900 | yes |
| benches | spec, faults | 341.9 | 1500 | yes |

Bench runs of the spec check (deck written to log written, summed over the corners):

| Bench | Runs | ngspice (s) |
|---|---|---|
| held | 6 | 40.6 |
| power | 6 | 112.4 |
| retention | 6 | 84.7 |
| weakhigh | 6 | 49.6 |
| write | 6 | 216.3 |
