* tspc_div2 stand-in with its pull-down as a subcell
.subckt pulldown top middle bottom gate body
X0 top gate middle body sg13_lv_nmos w=1u l=0.13u ng=2
X1 middle gate bottom body sg13_lv_nmos w=0.5u l=0.13u m=2
.ends pulldown

.subckt tspc_div2 CLK Q VDD VSS VNB VPB
XMp Q CLK VDD VPB sg13_lv_pmos w=1.5u l=0.13u ng=3
Xdown Q m VSS CLK VNB pulldown
.ends tspc_div2
