* prim_nmos_min: two 0.3 um fingers at L = 0.135 um with shorted dummies, body on the least lone ptap
.subckt prim_nmos_min D G S B
XM1 D G S B sg13_lv_nmos w=0.6u l=0.135u ng=2
.ends
