* prim_nmos_4x: four fingers of 2 um; the end dummies are shorted to S
.subckt prim_nmos_4x D G S B
XM1 D G S B sg13_lv_nmos w=8u l=0.13u ng=4
.ends
