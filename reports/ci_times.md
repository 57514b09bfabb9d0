Written by scripts/ci_times.py from the stage times of one .ci/run at commit 10faaad, with 2 cores available to it.

| Stage | Wall time (s) | Budget (s) | Within | Exit |
|---|---|---|---|---|
| install | 28 | 300 | yes | 0 |
| build | 3 | 300 | yes | 0 |
| pytest | 20 | 600 | yes | 0 |
| fallback | 15 | 600 | yes | 0 |
| signoff | 15 | 600 | yes | 0 |
| total | 81 | 3600 | yes | |
