* prim_tg_4x: transmission gate of two 2 um fingers a side
.subckt prim_tg_4x A B G GB VDD VSS
XMN B G A VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMP B GB A VDD sg13_lv_pmos w=4u l=0.13u ng=2
.ends
