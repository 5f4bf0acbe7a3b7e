* no cap_cmim on C1
.subckt prim_mim_u4 C1 C2 BOT DUM
X0 C2 BOT cap_cmim l=4u w=4u
Cw0 BOT C1 1.2e-15
Rsubstrate untied_substrate 0 1m
.ends prim_mim_u4
