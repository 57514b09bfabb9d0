Written by scripts/ci_times.py from the stage times of one .ci/run at commit 18ffd46, with 2 cores available to it.

| Stage | Wall time (s) | Budget (s) | Within | Exit |
|---|---|---|---|---|
| install | 34 | 300 | yes | 0 |
| build | 3 | 300 | yes | 0 |
| characterise | 639 | 900 | yes | 0 |
| block | 4 | 300 | yes | 0 |
| pytest | 82 | 120 | yes | 0 |
| constcheck | 27 | 180 | yes | 0 |
| clocktoq | 3 | 60 | yes | 0 |
| fallback | 20 | 120 | yes | 0 |
| signoff | 287 | 1800 | yes | 0 |
| total | 1099 | 3600 | yes | |

Characterisation by corner (ngspice seconds add up the runs of the corner, which share the cores):

| Corner | Points | ngspice (s) |
|---|---|---|
| typ_3p30V_m40C | 796 | 226.6 |
| typ_3p30V_27C | 795 | 203.2 |
| typ_3p30V_125C | 794 | 209.1 |
| slow_3p00V_m40C | 795 | 215.9 |
| slow_3p00V_27C | 797 | 209.5 |
| slow_3p00V_125C | 796 | 207.4 |

Sign-off by the plan's groups (seconds of signoff's own checks, which run side by side, so the groups add up to more than the stage):

| Group | Checks | Time (s) | Budget (s) | Within |
|---|---|---|---|---|
| drawn | drc, abutment, lvs, pex, lef, original, routed | 102.8 | 600 | yes |
| resimulation | logic, liberty, arcs | 317.1 | 600 | yes |
| benches | spec, faults | 264.2 | 600 | yes |

Bench runs of the spec check (deck written to log written, summed over the corners):

| Bench | Runs | ngspice (s) |
|---|---|---|
| retention | 6 | 102.2 |
| weakhigh | 6 | 69.0 |
| write | 6 | 223.8 |
