* prim_via_2x: two fingers of 1 um, drain on TopMetal2 and gate on Metal3 through via stacks of 2 by 2 cuts
.subckt prim_via_2x D G S B
XM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=2
.ends
