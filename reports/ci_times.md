Written by scripts/ci_times.py from the stage times of one .ci/run at commit 89d93f4, with 2 cores available to it.

| Stage | Wall time (s) | Budget (s) | Within | Exit |
|---|---|---|---|---|
| install | 33 | 300 | yes | 0 |
| build | 3 | 300 | yes | 0 |
| pytest | 26 | 120 | yes | 0 |
| fallback | 14 | 120 | yes | 0 |
| signoff | 14 | 1800 | yes | 0 |
| total | 90 | 3600 | yes | |
