* Case for the weak-high bench: ebhv_detff_cfi_bare_1 with I3's PMOS widened from 0.30 um to 1.80 um, which
* raises I3's threshold to within 0.5 V of the degraded high at x at the slow corner and -40 C. The bench
* must then miss weak_high_margin (tests/test_benches.py).
.SUBCKT ebhv_detff_cfi_bare_1 CLK D Q VDD VSS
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
MI3P fb x VDD VDD sg13_hv_pmos w=1.80u l=0.45u ng=1
MP2 a1 CLK fb VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
MP4 a2 clkb fb VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
MI4N Q x VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
MI4P Q x VDD VDD sg13_hv_pmos w=1.80u l=0.45u ng=1
.ENDS
