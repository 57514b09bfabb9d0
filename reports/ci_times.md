Written by scripts/ci_times.py from the stage times of one .ci/run at commit cee815b, with 2 cores available to it.

| Stage | Wall time (s) | Budget (s) | Within | Exit |
|---|---|---|---|---|
| install | 37 | 300 | yes | 0 |
| build | 4 | 300 | yes | 0 |
| characterise | 624 | 900 | yes | 0 |
| block | 4 | 300 | yes | 0 |
| pytest | 78 | 120 | yes | 0 |
| constcheck | 27 | 180 | yes | 0 |
| clocktoq | 4 | 60 | yes | 0 |
| fallback | 20 | 120 | yes | 0 |
| signoff | 279 | 1800 | yes | 0 |
| total | 1077 | 3600 | yes | |

Characterisation by corner (ngspice seconds add up the runs of the corner, which share the cores):

| Corner | Points | ngspice (s) |
|---|---|---|
| typ_3p30V_m40C | 796 | 221.6 |
| typ_3p30V_27C | 795 | 207.3 |
| typ_3p30V_125C | 794 | 194.0 |
| slow_3p00V_m40C | 795 | 190.1 |
| slow_3p00V_27C | 797 | 225.0 |
| slow_3p00V_125C | 796 | 202.2 |

Sign-off by the plan's groups (seconds of signoff's own checks, which run side by side, so the groups add up to more than the stage):

| Group | Checks | Time (s) | Budget (s) | Within |
|---|---|---|---|---|
| drawn | drc, abutment, lvs, pex, lef, original, routed | 129.6 | 600 | yes |
| resimulation | logic, liberty, arcs | 339.7 | 600 | yes |
| benches | spec, faults | 254.8 | 600 | yes |

Bench runs of the spec check (deck written to log written, summed over the corners):

| Bench | Runs | ngspice (s) |
|---|---|---|
| retention | 6 | 94.2 |
| weakhigh | 6 | 67.9 |
| write | 6 | 225.6 |
