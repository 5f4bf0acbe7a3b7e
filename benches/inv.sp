* inverter switching threshold and delays into 10 fF
.param vdd=1.2 vfbb=0 vnb={vfbb} vpb={max(vfbb, vdd-vfbb)} cload=10f
.param period=1n
.csparam vdd={vdd} vnb={vnb} vpb={vpb}

Vdd vdd 0 {vdd}
Vnb vnb 0 {vnb}
Vpb vpb 0 {vpb}

* sweep and pulse add up on the input, scaled to the supply
Vsweep sweep 0 0
Vpulse pulse 0 pulse(0 1 100p 30p 30p {period/2-30p} {period})
Ein in 0 value={vdd*(v(sweep)+v(pulse))}

Xdut in out vdd 0 vnb vpb prim_inv_1x
Cload out 0 {cload}

.control
* body-pin limits of the port table: VDD - VPB and VNB - VSS at most 0.4 V, VNB at most VPB
if (vdd - vpb > 0.4 + 1e-6) | (vnb > 0.4 + 1e-6) | (vnb > vpb + 1e-6)
  echo body pins: VDD $&vdd V VNB $&vnb V VPB $&vpb V are outside the port limits so nothing is run
  quit
end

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
