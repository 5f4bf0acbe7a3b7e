* a MIM array schematic as the cells write it, 2 um units
.subckt prim_mim_u2 C1 C2 BOT DUM
XC1 C1 BOT cap_cmim w=2u l=2u
XC2 C2 BOT cap_cmim w=2u l=2u m=8
XCD DUM BOT cap_cmim w=2u l=2u m=16
.ends
