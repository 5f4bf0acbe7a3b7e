* TSPC third stage: CLK rising to OUT falling, IN high, into 10 fF
.param vdd=1.2 vfbb=0 vnb={vfbb} vpb={max(vfbb, vdd-vfbb)} cload=10f
.csparam vdd={vdd} vnb={vnb} vpb={vpb}

Vdd vdd 0 {vdd}
Vnb vnb 0 {vnb}
Vpb vpb 0 {vpb}

* unit waveforms scaled to the supply
Vclk0 clk0 0 pwl(0 0 500p 0 530p 1)
Vin0 in0 0 pwl(0 0 200p 0 230p 1)
Eclk clk 0 value={vdd*v(clk0)}
Ein in 0 value={vdd*v(in0)}

Xdut in clk out vdd 0 vnb vpb prim_tspc3_1x
Cload out 0 {cload}

.control
* body-pin limits of the port table: VDD - VPB and VNB - VSS at most 0.4 V, VNB at most VPB
if (vdd - vpb > 0.4 + 1e-6) | (vnb > 0.4 + 1e-6) | (vnb > vpb + 1e-6)
  echo body pins: VDD $&vdd V VNB $&vnb V VPB $&vpb V are outside the port limits so nothing is run
  quit
end

tran 2p 2n
let half = v(vdd)[0] / 2
meas tran tcq trig v(clk) val=$&half rise=1 targ v(out) val=$&half fall=1
let tcq_ps = tcq * 1e12
print tcq_ps
.endc
.end
