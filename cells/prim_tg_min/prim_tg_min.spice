* prim_tg_min: transmission gate of the narrowest devices, on while G is high and GB low
.subckt prim_tg_min A B G GB VDD VSS
XMN B G A VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP B GB A VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends
