# ebhv cell library and the ebhvdetgen generator

ebhv is a 3.3 V standard-cell family for IHP SG13G2 built only from the thick-oxide devices
sg13_hv_nmos and sg13_hv_pmos at a gate length of 0.45 um. It serves the 3.3 V bus domain of a
chip, where the 1.2 V sg13g2_stdcell library cannot. ebhvdetgen is the Python package that turns
one rule table (tech/sg13g2_hv.toml) and one CDL netlist per cell into every view of the cell.

## Set-up on a fresh machine

Two commands, from the repository root:

```
make        # builds every view into build/
make test   # runs the tests and the sign-off
```

`make` creates a Python 3.11 virtual environment in .venv with the packages of requirements.txt
(lclayout 0.0.18 pinned, klayout, pytest), lays out every cell and writes GDS, LEF and Verilog into
build/. `make views` copies the built LEF, Verilog and the layout-engine report into lef/,
verilog/ and reports/ for committing. CI runs `.ci/run`, which installs what it uses and calls
`make test`.

The machine must provide:

| Tool | Used for |
|---|---|
| python3.11 | the generator and its tests |
| the IHP SG13G2 kit under $PDK_ROOT/ihp-sg13g2 | layer table, DRC, LVS, device models |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, abutment, originality, logic and Liberty checks |
| iverilog, yosys | reading the Verilog models in the tests |

`signoff run signoff/ebhv.toml` is the sign-off of the library. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints at its end; nothing may be released while that list holds a row.

## Cells

| Cell | Function | Engine | Notes |
|---|---|---|---|
| ebhv_inv_1 | Y = !A | see reports/layout_engines.md | Wn 0.80 um, Wp 1.80 um |
| ebhv_tie_1 | HI = 1, LO = 0 | see reports/layout_engines.md | no gate on a rail; a diode-held node starts HI on the first VDD ramp |
| ebhv_tap_1 | none | klayout.db | substrate and NWell ties, also the row endcap |

The rest of the planned family (three double-edge flip-flops, ebhv_inv_4, ebhv_buf_2,
ebhv_mux2_1, ebhv_nand2_1, ebhv_fill_1, ebhv_fill_4) is listed in signoff/pending until it is
built.

## Layout

Each cell is tried in LibreCell's lclayout with a technology file that ebhvdetgen.lctech writes
from the rule table, and then finished by ebhvdetgen.postpass (ThickGateOx, NWell and pSD edges,
prBoundary, pin labels). Where lclayout fails, or where the cell table pins a cell to it with a
written reason, the cell is drawn by its klayout.db script cells/CELL_layout.py on the same rule
table. build/report.md names the engine of every cell and quotes lclayout's error where it fell
back; reports/layout_engines.md is its committed short form.

lclayout writes its placement file into the cell's run folder under build/run/. It is copied to
cells/CELL.placement.json only after lclayout exits 0 with its own LVS passing, and only from
`python -m ebhvdetgen build --write-placement`, which CI never runs. A committed placement that no
longer routes is retried once without it and reported as stale.

## Template

The row is 5.04 um high (12 Metal1 tracks of 0.42 um) on a 0.48 um site, with gates on a
0.96 um pitch. Every number lives in tech/sg13g2_hv.toml and is read through
ebhvdetgen/rules.py, which stops on a missing key, a garbled value, a value outside its range,
a value off the 0.005 um grid, or a combination that breaks the kit's well and implant rules.
The layer numbers are checked against the kit's KLayout layer properties on every build.

Cells are tapless. ebhv_tap_1 is placed at both ends of every row and at most 36 um apart inside
it. ThickGateOx, NWell and pSD reach past the cell box, so every gap in a row must be filled.

## Packages

All Python packages come from the package index as pinned in requirements.txt.
