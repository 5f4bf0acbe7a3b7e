* prim_swn_4x: four-finger NMOS switch between A and B
.subckt prim_swn_4x A B G VSS
XM1 B G A VSS sg13_lv_nmos w=8u l=0.13u ng=4
.ends
