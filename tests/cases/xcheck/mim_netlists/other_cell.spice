* another cell only
.subckt prim_mim_u2 C1 C2 BOT DUM
X1 C1 BOT cap_cmim l=2u w=2u
.ends prim_mim_u2
