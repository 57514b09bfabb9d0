* ebhv_detff_cfi_1 before layout: the schematic's devices in the extracted form, 1 fF of wiring on each inner node
.subckt ebhv_detff_cfi_1 CLK D Q VDD VSS
X0 clkb CLK VSS VSS sg13_hv_nmos ad=0.324p pd=2.41u as=0.324p ps=2.41u w=0.8u l=0.45u pre_layout=0
X1 clkb CLK VDD VDD sg13_hv_pmos ad=0.729p pd=4.41u as=0.729p ps=4.41u w=1.8u l=0.45u pre_layout=0
X2 a1 clkb D VSS sg13_hv_nmos ad=0.2025p pd=1.81u as=0.2025p ps=1.81u w=0.5u l=0.45u pre_layout=0
X3 a1 CLK D VDD sg13_hv_pmos ad=0.2025p pd=1.81u as=0.2025p ps=1.81u w=0.5u l=0.45u pre_layout=0
X4 a2 CLK D VSS sg13_hv_nmos ad=0.2025p pd=1.81u as=0.2025p ps=1.81u w=0.5u l=0.45u pre_layout=0
X5 a2 clkb D VDD sg13_hv_pmos ad=0.2025p pd=1.81u as=0.2025p ps=1.81u w=0.5u l=0.45u pre_layout=0
X6 b1 a1 VSS VSS sg13_hv_nmos ad=0.324p pd=2.41u as=0.324p ps=2.41u w=0.8u l=0.45u pre_layout=0
X7 b1 a1 VDD VDD sg13_hv_pmos ad=0.729p pd=4.41u as=0.729p ps=4.41u w=1.8u l=0.45u pre_layout=0
X8 b1 a1 VDD VDD sg13_hv_pmos ad=0.729p pd=4.41u as=0.729p ps=4.41u w=1.8u l=0.45u pre_layout=0
X9 b2 a2 VSS VSS sg13_hv_nmos ad=0.324p pd=2.41u as=0.324p ps=2.41u w=0.8u l=0.45u pre_layout=0
X10 b2 a2 VDD VDD sg13_hv_pmos ad=0.729p pd=4.41u as=0.729p ps=4.41u w=1.8u l=0.45u pre_layout=0
X11 b2 a2 VDD VDD sg13_hv_pmos ad=0.729p pd=4.41u as=0.729p ps=4.41u w=1.8u l=0.45u pre_layout=0
X12 x CLK b1 VSS sg13_hv_nmos ad=0.4455p pd=3.01u as=0.4455p ps=3.01u w=1.1u l=0.45u pre_layout=0
X13 x clkb b2 VSS sg13_hv_nmos ad=0.4455p pd=3.01u as=0.4455p ps=3.01u w=1.1u l=0.45u pre_layout=0
X14 fb x VSS VSS sg13_hv_nmos ad=0.1215p pd=1.41u as=0.1215p ps=1.41u w=0.3u l=0.45u pre_layout=0
X15 fb x VDD VDD sg13_hv_pmos ad=0.1215p pd=1.41u as=0.1215p ps=1.41u w=0.3u l=0.45u pre_layout=0
X16 a1 CLK fb VSS sg13_hv_nmos ad=0.1215p pd=1.41u as=0.1215p ps=1.41u w=0.3u l=0.45u pre_layout=0
X17 a2 clkb fb VSS sg13_hv_nmos ad=0.1215p pd=1.41u as=0.1215p ps=1.41u w=0.3u l=0.45u pre_layout=0
X18 Q x VSS VSS sg13_hv_nmos ad=0.324p pd=2.41u as=0.324p ps=2.41u w=0.8u l=0.45u pre_layout=0
X19 Q x VDD VDD sg13_hv_pmos ad=0.729p pd=4.41u as=0.729p ps=4.41u w=1.8u l=0.45u pre_layout=0
Cw0 clkb VSS 1f
Cw1 a1 VSS 1f
Cw2 a2 VSS 1f
Cw3 b1 VSS 1f
Cw4 b2 VSS 1f
Cw5 x VSS 1f
Cw6 fb VSS 1f
.ends ebhv_detff_cfi_1
