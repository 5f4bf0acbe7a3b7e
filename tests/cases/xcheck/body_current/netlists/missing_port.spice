* tspc_div2 stand-in, extracted, with the junctions of the schematic's formulas
.subckt tspc_div2 CLK Q VDD VSS VNB
X0 Q CLK VDD VPB sg13_lv_pmos ad=0.36p pd=3.44u as=0.36p ps=3.44u w=1.5u l=0.13u ng=3 pre_layout=0
X1 Q CLK m VNB__1 sg13_lv_nmos ad=0.19p pd=1.76u as=0.34p ps=3.36u w=1u l=0.13u ng=2 pre_layout=0
X2 m CLK VSS VNB sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u m=2 pre_layout=0
R0 VNB VNB__1 12.5
Cw0 CLK Q 4.1e-17
Cw1 VNB VSS 3.7e-16
.ends tspc_div2
