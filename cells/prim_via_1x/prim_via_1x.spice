* prim_via_1x: one-finger NMOS, drain on TopMetal2 and gate on Metal3 through via stacks
.subckt prim_via_1x D G S B
XM1 D G S B sg13_lv_nmos w=1u l=0.13u ng=1
.ends
