* prim_tspc2_n022: TSPC second stage, evaluate NMOS 0.5 um, clocked NMOS 0.22 um, PMOS 0.6 um
.subckt prim_tspc2_n022 IN CLK OUT VDD VSS VNB VPB
XMP4 OUT CLK VDD VPB sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN5 OUT IN b VNB sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN6 b CLK VSS VNB sg13_lv_nmos w=0.22u l=0.13u ng=1
.ends
