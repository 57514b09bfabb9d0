* ebhv_fill_4: row filler, 4 sites, no device
.SUBCKT ebhv_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
