* The cells of bench mim
* prim_mim_u4 as Magic writes it, cut down to the C1 unit, one C2 unit and one dummy
.subckt prim_mim_u4 C1 C2 BOT DUM
X0 DUM BOT cap_cmim l=4u w=4u
X1 C2 BOT cap_cmim l=4u w=4u
X2 C1 BOT cap_cmim l=4u w=4u
Cw0 BOT C1 1.2e-15
Cw1 BOT C2 5.5e-15
Cw2 C1 C2 1.5e-15
Cw3 C1 untied_substrate 8e-16
Cw4 C2 DUM 4.4e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends prim_mim_u4
