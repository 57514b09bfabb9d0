* ebhv_tie_1: tie-high and tie-low outputs in one cell
* MN0 holds n1 near VSS through its own diode, so MP0 drives HI from the first ramp of VDD.
* MN1 and MP1 then hold LO and HI against each other.
.SUBCKT ebhv_tie_1 HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MN0 n1 n1 VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MP0 HI n1 VDD VDD sg13_hv_pmos w=0.60u l=0.45u ng=1
MN1 LO HI VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MP1 HI LO VDD VDD sg13_hv_pmos w=0.60u l=0.45u ng=1
.ENDS
