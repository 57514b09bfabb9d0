Written by scripts/ci_times.py from the stage times of one .ci/run at commit eafbd99, with 2 cores available to it.

| Stage | Wall time (s) | Budget (s) | Within | Exit |
|---|---|---|---|---|
| install | 25 | 300 | yes | 0 |
| build | 2 | 300 | yes | 0 |
| characterise | 705 | 900 | yes | 0 |
| block | 4 | 300 | yes | 0 |
| pytest | 108 | 120 | yes | 0 |
| constcheck | 27 | 180 | yes | 0 |
| clocktoq | 2 | 60 | yes | 0 |
| fallback | 17 | 120 | yes | 0 |
| signoff | 287 | 1800 | yes | 0 |
| total | 1177 | 3600 | yes | |

Characterisation by corner (ngspice seconds add up the runs of the corner, which share the cores):

| Corner | Points | ngspice (s) |
|---|---|---|
| typ_3p30V_m40C | 1024 | 244.0 |
| typ_3p30V_27C | 1023 | 234.6 |
| typ_3p30V_125C | 1022 | 221.8 |
| slow_3p00V_m40C | 1023 | 236.0 |
| slow_3p00V_27C | 1033 | 238.5 |
| slow_3p00V_125C | 1032 | 228.3 |

Sign-off by the plan's groups (seconds of signoff's own checks, which run side by side, so the groups add up to more than the stage):

| Group | Checks | Time (s) | Budget (s) | Within |
|---|---|---|---|---|
| drawn | drc, abutment, lvs, pex, lef, original, routed | 102.6 | 600 | yes |
| resimulation | logic, liberty, arcs | 339.9 | 600 | yes |
| benches | spec, faults | 286.7 | 600 | yes |

Bench runs of the spec check (deck written to log written, summed over the corners):

| Bench | Runs | ngspice (s) |
|---|---|---|
| power | 6 | 90.8 |
| retention | 6 | 85.5 |
| weakhigh | 6 | 70.2 |
| write | 6 | 201.7 |
