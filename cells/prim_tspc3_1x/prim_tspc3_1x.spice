* prim_tspc3_1x: TSPC third stage, OUT = NOT IN once CLK is high
.subckt prim_tspc3_1x IN CLK OUT VDD VSS VNB VPB
XMP7 OUT IN VDD VPB sg13_lv_pmos w=1u l=0.13u ng=1
XMN8 OUT CLK c VNB sg13_lv_nmos w=1u l=0.13u ng=1
XMN9 c IN VSS VNB sg13_lv_nmos w=1u l=0.13u ng=1
.ends
