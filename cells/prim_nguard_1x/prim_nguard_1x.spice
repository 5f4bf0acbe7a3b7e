* prim_nguard_1x: NMOS on the substrate tap B, inside an n-well guard ring R
.subckt prim_nguard_1x D G S B R
XM1 D G S B sg13_lv_nmos w=1u l=0.13u ng=1
.ends
