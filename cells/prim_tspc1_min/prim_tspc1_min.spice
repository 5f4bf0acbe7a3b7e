* prim_tspc1_min: TSPC first stage of the narrowest devices
.subckt prim_tspc1_min IN CLK OUT VDD VSS VNB VPB
XMP1 a IN VDD VPB sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP2 OUT CLK a VPB sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN3 OUT IN VSS VNB sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
