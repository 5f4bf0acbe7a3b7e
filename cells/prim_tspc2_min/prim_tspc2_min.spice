* prim_tspc2_min: TSPC second stage of the narrowest devices, with odd gate lengths
.subckt prim_tspc2_min IN CLK OUT VDD VSS VNB VPB
XMP4 OUT CLK VDD VPB sg13_lv_pmos w=0.3u l=0.135u ng=1
XMN5 OUT IN b VNB sg13_lv_nmos w=0.3u l=0.135u ng=1
XMN6 b CLK VSS VNB sg13_lv_nmos w=0.3u l=0.145u ng=1
.ends
