include = "signoff/ebhv.limits.toml"
name = "sizing"

[vars]
schematics = "cells"            # tests/cases/sizing: the minimum sizing
variants = "variants"           # tests/cases/weakhigh: I3's PMOS widened

[library]
cells = ["ebhv_detff_cfi_1", "ebhv_detff_cfi_bare_1"]
layout = ""
schematic = "$schematics/{cell}.cdl"
verilog = "verilog/{cell}.v"

[[cell]]
name = "ebhv_detff_cfi_bare_1"
schematic = "$variants/{cell}.cdl"
verilog = ""

[[bench]]
name = "write"
deck = "benches/detff_cfi_write.sp"

[[bench]]
name = "weakhigh"
deck = "benches/detff_cfi_weakhigh.sp"

[[spec]]
name = "write_cfi_margin"
figure = "write.cfi_margin_v"
min = 0.5
unit = "V"

[[spec]]
name = "write_cfi_q"
figure = "write.cfi_q_miss_v"
max = 0.3
unit = "V"

[[spec]]
name = "write_cfi_margin_fb"
figure = "write.cfi_margin_fb_v"
min = 0.5
unit = "V"
stretch = true
