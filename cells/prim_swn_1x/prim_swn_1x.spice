* prim_swn_1x: NMOS switch between A and B, body on the substrate
.subckt prim_swn_1x A B G VSS
XM1 B G A VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends
