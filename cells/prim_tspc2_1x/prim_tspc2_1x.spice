* prim_tspc2_1x: TSPC second stage, OUT precharged while CLK is low
.subckt prim_tspc2_1x IN CLK OUT VDD VSS VNB VPB
XMP4 OUT CLK VDD VPB sg13_lv_pmos w=1u l=0.13u ng=1
XMN5 OUT IN b VNB sg13_lv_nmos w=1u l=0.13u ng=1
XMN6 b CLK VSS VNB sg13_lv_nmos w=1u l=0.13u ng=1
.ends
