* Four-finger inverter used to test that lclayout routes alike on every run.
* Before lclayout ran with fixed addresses, four runs from one placement gave four routings.
.SUBCKT ebhv_inv_4_probe A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
MN1 Y A VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
MN2 Y A VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
MN3 Y A VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.80u l=0.45u ng=1
MP1 Y A VDD VDD sg13_hv_pmos w=1.80u l=0.45u ng=1
MP2 Y A VDD VDD sg13_hv_pmos w=1.80u l=0.45u ng=1
MP3 Y A VDD VDD sg13_hv_pmos w=1.80u l=0.45u ng=1
.ENDS
