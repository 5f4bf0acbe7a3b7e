* The cells of bench mim_u2
* prim_mim_u2 as Magic writes it, cut down to the C1 unit, one C2 unit and one dummy
.subckt prim_mim_u2 C1 C2 BOT DUM
X0 C2 BOT cap_cmim l=2u w=2u
X1 C1 BOT cap_cmim l=2u w=2u
X2 DUM BOT cap_cmim l=2u w=2u
Cw0 BOT C1 5e-16
Cw1 C1 C2 1e-15
Cw2 C1 DUM 3e-16
Cw3 C1 untied_substrate 7e-16
Cw4 C2 untied_substrate 7.2e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends prim_mim_u2
