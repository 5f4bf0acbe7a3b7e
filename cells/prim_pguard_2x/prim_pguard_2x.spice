* prim_pguard_2x: four fingers of 2 um, end dummies shorted to S, body on the guard ring
.subckt prim_pguard_2x D G S B
XM1 D G S B sg13_lv_nmos w=8u l=0.13u ng=4
.ends
