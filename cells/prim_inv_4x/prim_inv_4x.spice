* prim_inv_4x: four-finger inverter with separate body pins (VNB, VPB)
.subckt prim_inv_4x IN OUT VDD VSS VNB VPB
XMP OUT IN VDD VPB sg13_lv_pmos w=8u l=0.13u ng=4
XMN OUT IN VSS VNB sg13_lv_nmos w=4u l=0.13u ng=4
.ends
