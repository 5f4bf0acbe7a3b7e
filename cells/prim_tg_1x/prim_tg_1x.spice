* prim_tg_1x: transmission gate between A and B, on while G is high and GB low
.subckt prim_tg_1x A B G GB VDD VSS
XMN B G A VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP B GB A VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends
