* a MIM array schematic as the cells write it, 4 um units
.subckt prim_mim_u4 C1 C2 BOT DUM
XC1 C1 BOT cap_cmim w=4u l=4u
XC2 C2 BOT cap_cmim w=4u l=4u m=8
XCD DUM BOT cap_cmim w=4u l=4u m=16
.ends
