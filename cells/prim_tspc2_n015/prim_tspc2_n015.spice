* prim_tspc2_n015: TSPC second stage with its clocked NMOS at the 0.15 um minimum width
.subckt prim_tspc2_n015 IN CLK OUT VDD VSS VNB VPB
XMP4 OUT CLK VDD VPB sg13_lv_pmos w=1u l=0.13u ng=1
XMN5 OUT IN b VNB sg13_lv_nmos w=1u l=0.13u ng=1
XMN6 b CLK VSS VNB sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends
