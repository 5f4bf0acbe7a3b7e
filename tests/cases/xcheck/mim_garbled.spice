* C1 without its size
.subckt prim_mim_u4 C1 C2 BOT DUM
XC1 C1 BOT cap_cmim
.ends
