* ebhv_detff_cfi_1: double-edge D flip-flop with one common feedback inverter
* Path 1 (TG1, I1, P1, P2) samples D while CLK is low and drives x while CLK is high; path 2 (TG2, I2, P3, P4)
* does the opposite. I3 is the shared feedback inverter, I4 drives Q, and clkb comes from the cell's own
* clock inverter. I1 and I2 take two PMOS fingers so that a node written through a TG keeps its value
* while P2 or P4 joins it to fb at the clock edge (write ratio, see doc/sizing.md). KA1, KA2 and KX are PMOS
* half-keepers by the held-level rule: each pulls a node that NMOS devices can only raise to a degraded high
* (a1, a2, x) up to VDD, gated by the output of the inverter that the node drives (b1, b2, fb).
.SUBCKT ebhv_detff_cfi_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
MCKN clkb CLK VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
MCKP clkb CLK VDD VDD sg13_hv_pmos w=1.80u l=0.45u ng=1
MTG1N a1 clkb D VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
MTG1P a1 CLK D VDD sg13_hv_pmos w=0.50u l=0.45u ng=1
MTG2N a2 CLK D VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
MTG2P a2 clkb D VDD sg13_hv_pmos w=0.50u l=0.45u ng=1
MI1N b1 a1 VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
MI1P0 b1 a1 VDD VDD sg13_hv_pmos w=1.80u l=0.45u ng=1
MI1P1 b1 a1 VDD VDD sg13_hv_pmos w=1.80u l=0.45u ng=1
MI2N b2 a2 VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
MI2P0 b2 a2 VDD VDD sg13_hv_pmos w=1.80u l=0.45u ng=1
MI2P1 b2 a2 VDD VDD sg13_hv_pmos w=1.80u l=0.45u ng=1
MP1 x CLK b1 VSS sg13_hv_nmos w=1.10u l=0.45u ng=1
MP3 x clkb b2 VSS sg13_hv_nmos w=1.10u l=0.45u ng=1
MI3N fb x VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
MI3P fb x VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1
MP2 a1 CLK fb VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
MP4 a2 clkb fb VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
MI4N Q x VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
MI4P Q x VDD VDD sg13_hv_pmos w=1.80u l=0.45u ng=1
MKA1 a1 b1 VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1
MKA2 a2 b2 VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1
MKX x fb VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1
.ENDS
