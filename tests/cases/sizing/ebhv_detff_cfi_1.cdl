* ebhv_detff_cfi_1 at the sizing before the write-ratio clause, kept to show that the write bench fails it
* Every device is 0.30 um wide, with one PMOS in each of I1 and I2. Nodes as in cells/ebhv_detff_cfi_1.cdl.
.SUBCKT ebhv_detff_cfi_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
MCKN clkb CLK VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
MCKP clkb CLK VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1
MTG1N a1 clkb D VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
MTG1P a1 CLK D VDD sg13_hv_pmos w=0.30u l=0.45u ng=1
MTG2N a2 CLK D VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
MTG2P a2 clkb D VDD sg13_hv_pmos w=0.30u l=0.45u ng=1
MI1N b1 a1 VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
MI1P0 b1 a1 VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1
MI2N b2 a2 VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
MI2P0 b2 a2 VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1
MP1 x CLK b1 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
MP3 x clkb b2 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
MI3N fb x VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
MI3P fb x VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1
MP2 a1 CLK fb VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
MP4 a2 clkb fb VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
MI4N Q x VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
MI4P Q x VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1
.ENDS
