* prim_iso_pmos_edge: NMOS in the isolated p-well and a PMOS in the ring's
* own NWell, its P+ at NW.c from the p-well. It must extract as sg13_lv_pmos.
.subckt prim_iso_pmos_edge ND NG NS PD PG PS VNB VPB VSS
XM1 ND NG NS VNB sg13_lv_nmos w=1u l=0.13u ng=1
XM2 PD PG PS VPB sg13_lv_pmos w=4u l=0.13u ng=2
.ends
