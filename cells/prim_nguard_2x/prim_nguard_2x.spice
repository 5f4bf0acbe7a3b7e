* prim_nguard_2x: four fingers of 2 um on the substrate tap B, inside an n-well guard ring R
.subckt prim_nguard_2x D G S B R
XM1 D G S B sg13_lv_nmos w=8u l=0.13u ng=4
.ends
