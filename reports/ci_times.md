Written by scripts/ci_times.py from the stage times of one .ci/run at commit 1801c8b, with 2 cores available to it.

| Stage | Wall time (s) | Budget (s) | Within | Exit |
|---|---|---|---|---|
| install | 28 | 300 | yes | 0 |
| build | 3 | 300 | yes | 0 |
| characterise | 701 | 900 | yes | 0 |
| block | 3 | 300 | yes | 0 |
| pytest | 105 | 120 | yes | 0 |
| constcheck | 25 | 180 | yes | 0 |
| clocktoq | 3 | 60 | yes | 0 |
| fallback | 16 | 120 | yes | 0 |
| signoff | 287 | 1800 | yes | 0 |
| total | 1171 | 3600 | yes | |

Characterisation by corner (ngspice seconds add up the runs of the corner, which share the cores):

| Corner | Points | ngspice (s) |
|---|---|---|
| typ_3p30V_m40C | 1024 | 242.4 |
| typ_3p30V_27C | 1023 | 235.4 |
| typ_3p30V_125C | 1022 | 220.8 |
| slow_3p00V_m40C | 1023 | 234.1 |
| slow_3p00V_27C | 1033 | 238.5 |
| slow_3p00V_125C | 1032 | 223.9 |

Sign-off by the plan's groups (seconds of signoff's own checks, which run side by side, so the groups add up to more than the stage):

| Group | Checks | Time (s) | Budget (s) | Within |
|---|---|---|---|---|
| drawn | drc, abutment, lvs, pex, lef, original, routed | 74.7 | 600 | yes |
| resimulation | logic, liberty, arcs | 308.8 | 600 | yes |
| benches | spec, faults | 286.3 | 600 | yes |

Bench runs of the spec check (deck written to log written, summed over the corners):

| Bench | Runs | ngspice (s) |
|---|---|---|
| power | 6 | 88.0 |
| retention | 6 | 88.8 |
| weakhigh | 6 | 71.4 |
| write | 6 | 200.3 |
