# Layout engines

Written by ebhvdetgen.build from the run: make at bad634a.

| Cell | Engine | Why | Size (um) |
|---|---|---|---|
| ebhv_inv_1 | lclayout | lclayout exited 0 with its own LVS passing | 1.92 x 5.04 |
| ebhv_tie_1 | lclayout | lclayout exited 0 with its own LVS passing | 2.88 x 5.04 |
| ebhv_detff_cfi_1 | klayout.db | pinned in the cell table: lclayout 0.0.18 does not route it: in a run from eb37c78 it hit the 900 s limit at routing iteration 952 of the first placement, and without the limit both placements failed after 1000 iterations each (Out of placement candidates, 1773 s) | 13.44 x 5.04 |
| ebhv_tap_1 | klayout.db | pinned in the cell table: lclayout draws transistor cells only; a tap has no transistor | 0.96 x 5.04 |
| ebhv_fill_1 | klayout.db | pinned in the cell table: lclayout draws transistor cells only; a fill cell has no transistor | 0.48 x 5.04 |
| ebhv_fill_4 | klayout.db | pinned in the cell table: lclayout draws transistor cells only; a fill cell has no transistor | 1.92 x 5.04 |
