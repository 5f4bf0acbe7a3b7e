* prim_row_1x: two inverters in a row, IN to mid to OUT
.subckt prim_row_1x IN OUT VDD VSS VNB VPB
XM1 mid IN VDD VPB sg13_lv_pmos w=1u l=0.13u ng=1
XM2 mid IN VSS VNB sg13_lv_nmos w=0.5u l=0.13u ng=1
XM3 OUT mid VDD VPB sg13_lv_pmos w=2u l=0.13u ng=1
XM4 OUT mid VSS VNB sg13_lv_nmos w=1u l=0.13u ng=1
.ends
