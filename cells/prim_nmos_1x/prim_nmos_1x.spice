* prim_nmos_1x: one-finger NMOS, body on the substrate tap
.subckt prim_nmos_1x D G S B
XM1 D G S B sg13_lv_nmos w=1u l=0.13u ng=1
.ends
