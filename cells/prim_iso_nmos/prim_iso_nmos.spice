* prim_iso_nmos: NMOS with its body on the isolated p-well (VNB), the NWell
* ring on VPB and the substrate on VSS
.subckt prim_iso_nmos D G S VNB VPB VSS
XM1 D G S VNB sg13_lv_nmos w=2u l=0.13u ng=2
.ends
