* NMOS switch: on-resistance at mid-supply, and the capacitance on A with the switch off
.param vdd=1.2 vfbb=0

Vdd vdd 0 {vdd}
Vg g 0 {vdd}
Va a 0 dc {vdd/2 + 0.005} ac 1
Vb b 0 {vdd/2 - 0.005}
Xdut a b g 0 prim_swn_1x

.control
op
let ron_ohm = 0.01 / abs(i(va))
print ron_ohm
alter vg dc=0
ac lin 1 1meg 1meg
let ca_ff = abs(imag(i(va))) / (2 * pi * 1e6) * 1e15
print ca_ff
.endc
.end
