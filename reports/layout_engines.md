# Layout engines

Written by ebhvdetgen.build from the run: make at c901d4c.

| Cell | Engine | Why | Size (um) |
|---|---|---|---|
| ebhv_inv_1 | lclayout | lclayout exited 0 with its own LVS passing | 1.92 x 5.04 |
| ebhv_tie_1 | lclayout | lclayout exited 0 with its own LVS passing | 2.88 x 5.04 |
| ebhv_tap_1 | klayout.db | pinned in the cell table: lclayout draws transistor cells only; a tap has no transistor | 0.96 x 5.04 |
