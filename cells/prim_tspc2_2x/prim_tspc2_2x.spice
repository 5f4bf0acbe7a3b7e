* prim_tspc2_2x: TSPC second stage at 2 um, evaluate NMOS at L = 0.18 um
.subckt prim_tspc2_2x IN CLK OUT VDD VSS VNB VPB
XMP4 OUT CLK VDD VPB sg13_lv_pmos w=2u l=0.13u ng=1
XMN5 OUT IN b VNB sg13_lv_nmos w=2u l=0.18u ng=1
XMN6 b CLK VSS VNB sg13_lv_nmos w=2u l=0.13u ng=1
.ends
