# Layout engines

Written by ebhvdetgen.build from the run: make at 572bcfd.

| Cell | Engine | Why | Size (um) |
|---|---|---|---|
| ebhv_inv_1 | lclayout | lclayout exited 0 with its own LVS passing | 1.92 x 5.04 |
| ebhv_tie_1 | lclayout | lclayout exited 0 with its own LVS passing | 2.88 x 5.04 |
| ebhv_detff_cfi_1 | klayout.db | pinned in the cell table: lclayout 0.0.18 does not route it: with the three keepers (23 devices) a run from 7ad7078 hit the 900 s limit at routing iteration 816 of the first placement, and the 20 devices before them hit it at iteration 952 in a run from eb37c78 and failed in both placements after 1000 iterations each without the limit (Out of placement candidates, 1773 s) | 15.36 x 5.04 |
| ebhv_tap_1 | klayout.db | pinned in the cell table: lclayout draws transistor cells only; a tap has no transistor | 0.96 x 5.04 |
| ebhv_fill_1 | klayout.db | pinned in the cell table: lclayout draws transistor cells only; a fill cell has no transistor | 0.48 x 5.04 |
| ebhv_fill_4 | klayout.db | pinned in the cell table: lclayout draws transistor cells only; a fill cell has no transistor | 1.92 x 5.04 |
| ebhv_detff_cfi_bare_1 | klayout.db | study variant, ebhv_detff_cfi_1 as the paper draws it, without the three keepers, drawn by that cell's script | 15.36 x 5.04 |
