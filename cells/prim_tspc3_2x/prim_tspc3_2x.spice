* prim_tspc3_2x: TSPC third stage at 2 um, PMOS at L = 0.18 um
.subckt prim_tspc3_2x IN CLK OUT VDD VSS VNB VPB
XMP7 OUT IN VDD VPB sg13_lv_pmos w=2u l=0.18u ng=1
XMN8 OUT CLK c VNB sg13_lv_nmos w=2u l=0.13u ng=1
XMN9 c IN VSS VNB sg13_lv_nmos w=2u l=0.13u ng=1
.ends
