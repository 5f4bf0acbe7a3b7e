* prim_inv_min: inverter of the narrowest devices, separate body pins (VNB, VPB)
.subckt prim_inv_min IN OUT VDD VSS VNB VPB
XMP OUT IN VDD VPB sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN OUT IN VSS VNB sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
