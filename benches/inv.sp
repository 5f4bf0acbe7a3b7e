* inverter switching threshold and delays into 10 fF
.param vdd=1.2 vfbb=0 cload=10f
.param period=1n

Vdd vdd 0 {vdd}
Vnb vnb 0 {vfbb}
Vpb vpb 0 {vdd-vfbb}

* sweep and pulse add up on the input, scaled to the supply
Vsweep sweep 0 0
Vpulse pulse 0 pulse(0 1 100p 30p 30p {period/2-30p} {period})
Ein in 0 value={vdd*(v(sweep)+v(pulse))}

Xdut in out vdd 0 vnb vpb prim_inv_1x
Cload out 0 {cload}

.control
dc Vsweep 0 1 0.001
let gap = v(out) - v(in)
meas dc vm_v find v(in) when gap=0
print vm_v
tran 5p 3n
let half = v(vdd)[0] / 2
meas tran tphl trig v(in) val=$&half rise=2 targ v(out) val=$&half fall=2
meas tran tplh trig v(in) val=$&half fall=2 targ v(out) val=$&half rise=2
let tphl_ps = tphl * 1e12
let tplh_ps = tplh * 1e12
print tphl_ps tplh_ps
.endc
.end
