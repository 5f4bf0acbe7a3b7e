* a device that the check does not know
.subckt prim_mim_u4 C1 C2 BOT DUM
X0 C2 BOT cap_cmim l=4u w=4u
X1 C1 BOT cap_cmim l=4u w=4u
D0 BOT C1 dantenna
Rsubstrate untied_substrate 0 1m
.ends prim_mim_u4
