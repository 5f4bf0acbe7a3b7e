* prim_nmos_dog_015: one-finger NMOS at the 0.15 um Activ minimum, body on the substrate tap
.subckt prim_nmos_dog_015 D G S B
XM1 D G S B sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends
