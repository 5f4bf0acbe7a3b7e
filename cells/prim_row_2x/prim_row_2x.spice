* prim_row_2x: three inverters in a row, IN to a to b to OUT
.subckt prim_row_2x IN OUT VDD VSS VNB VPB
XM1 a IN VDD VPB sg13_lv_pmos w=0.6u l=0.13u ng=1
XM2 a IN VSS VNB sg13_lv_nmos w=0.3u l=0.13u ng=1
XM3 b a VDD VPB sg13_lv_pmos w=4u l=0.13u ng=2
XM4 b a VSS VNB sg13_lv_nmos w=2u l=0.13u ng=2
XM5 OUT b VDD VPB sg13_lv_pmos w=3u l=0.13u ng=1
XM6 OUT b VSS VNB sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends
