* prim_inv_1x: inverter with separate body pins (VNB, VPB)
.subckt prim_inv_1x IN OUT VDD VSS VNB VPB
XMP OUT IN VDD VPB sg13_lv_pmos w=2u l=0.13u ng=1
XMN OUT IN VSS VNB sg13_lv_nmos w=1u l=0.13u ng=1
.ends
