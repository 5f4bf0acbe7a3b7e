* prim_tspc3_min: TSPC third stage of the narrowest devices, with odd gate lengths
.subckt prim_tspc3_min IN CLK OUT VDD VSS VNB VPB
XMP7 OUT IN VDD VPB sg13_lv_pmos w=0.3u l=0.145u ng=1
XMN8 OUT CLK c VNB sg13_lv_nmos w=0.3u l=0.145u ng=1
XMN9 c IN VSS VNB sg13_lv_nmos w=0.3u l=0.135u ng=1
.ends
