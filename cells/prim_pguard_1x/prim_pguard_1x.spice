* prim_pguard_1x: NMOS with its body on the P+ guard ring
.subckt prim_pguard_1x D G S B
XM1 D G S B sg13_lv_nmos w=1u l=0.13u ng=1
.ends
