* prim_pmos_1x: one-finger PMOS, body on its NWell tap
.subckt prim_pmos_1x D G S B
XM1 D G S B sg13_lv_pmos w=1u l=0.13u ng=1
.ends
