* prim_pmos_dog_022: two 0.22 um PMOS fingers on dogbone diffusions, body on its NWell tap
.subckt prim_pmos_dog_022 D G S B
XM1 D G S B sg13_lv_pmos w=0.44u l=0.13u ng=2
.ends
