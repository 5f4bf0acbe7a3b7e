* prim_pmos_min: two 0.3 um fingers at L = 0.145 um with shorted dummies, body on its NWell taps
.subckt prim_pmos_min D G S B
XM1 D G S B sg13_lv_pmos w=0.6u l=0.145u ng=2
.ends
