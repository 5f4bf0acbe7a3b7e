* prim_pmos_4x: four fingers of 2 um at L = 0.5 um; the end dummies are shorted to S
.subckt prim_pmos_4x D G S B
XM1 D G S B sg13_lv_pmos w=8u l=0.5u ng=4
.ends
