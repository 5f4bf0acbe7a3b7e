* MIM array with 2 um units: C1 and C2 at 1 MHz, each with every other node at AC ground
.param vdd=1.2 vfbb=0

Vc1 c1 0 dc 0 ac 1
Vc2 c2 0 dc 0 ac 0
Vbot bot 0 0
Vdum dum 0 0
Xdut c1 c2 bot dum prim_mim_u2

.control
ac lin 1 1meg 1meg
let c1_ff = abs(imag(i(vc1))) / (2 * pi * 1e6) * 1e15
print c1_ff
* the next analysis opens a new plot, so C1 travels as a variable
set c1_value = $&c1_ff
alter vc1 acmag=0
alter vc2 acmag=1
ac lin 1 1meg 1meg
let c2_ff = abs(imag(i(vc2))) / (2 * pi * 1e6) * 1e15
let ratio_err_pct = 100 * (c2_ff / $c1_value / 8 - 1)
print c2_ff ratio_err_pct
.endc
.end
