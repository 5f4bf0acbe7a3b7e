* no .ends
.subckt prim_mim_u4 C1 C2 BOT DUM
X1 C1 BOT cap_cmim l=4u w=4u
Cw0 BOT C1 1.2e-15
