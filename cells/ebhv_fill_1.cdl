* ebhv_fill_1: row filler, 1 site, no device
.SUBCKT ebhv_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
