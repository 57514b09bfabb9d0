* ebhv_tap_1: substrate and NWell ties, also the row endcap
.SUBCKT ebhv_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
