* tspc_div2: divides at 20 MHz with slow clock edges, rise and fall given as 10 to 90 % times
.param vdd=1.2 vfbb=0 vnb={vfbb} vpb={max(vfbb, vdd-vfbb)} fin=20e6 cload=10f rise=20n fall=20n stepdiv=400
.csparam fin={fin} rise={rise} fall={fall} vdd={vdd} vnb={vnb} vpb={vpb} stepdiv={stepdiv}

Vdd vdd 0 {vdd}
Vnb vnb 0 {vnb}
Vpb vpb 0 {vpb}

* linear ramps, 1.25 times the 10 to 90 % time; the flat parts share what the ramps leave.
* A triangle has no flat part and takes a source of its own, since a PWL source cannot
* repeat a time point; the other source then holds a valid stand-in shape.
.param period={1/fin} ramp_up={rise/0.8} ramp_down={fall/0.8} flat={(period-ramp_up-ramp_down)/2}
.param triangle={abs(flat) < 1e-15 ? 1 : 0}
.param up2={triangle ? period/4 : ramp_up} down2={triangle ? period/4 : ramp_down}
.param flat2={triangle ? period/4 : flat}
Vtri tri 0 pwl(0 0 {ramp_up} 1 {period} 0) r=0
Vtrap trap 0 pwl(0 0 {flat2/2} 0 {flat2/2+up2} 1 {flat2*1.5+up2} 1 {flat2*1.5+up2+down2} 0 {period} 0) r=0
Bclk clk 0 v = {vdd} * ({triangle} * v(tri) + (1 - {triangle}) * v(trap))

Xdut clk q vdd 0 vnb vpb tspc_div2
Cload q 0 {cload}

* The dynamic nodes hold about 1 fC, a tenth of the default chgtol, so the truncation-error
* control never acts on their leakage and the verdict moves with the maximum step.
.options chgtol=1e-17

.control
set num_threads = 1

* body-pin limits of the port table: VDD - VPB and VNB - VSS at most 0.4 V, VNB at most VPB
if (vdd - vpb > 0.4 + 1e-6) | (vnb > 0.4 + 1e-6) | (vnb > vpb + 1e-6)
  echo body pins: VDD $&vdd V VNB $&vnb V VPB $&vpb V are outside the port limits so nothing is run
  quit
end

let period = 1 / fin
if (rise + fall) / 0.8 > period * (1 + 1e-9)
  echo edge: a rise of $&rise s and a fall of $&fall s do not fit one period so nothing is run
  quit
end

let tstart = 8 * period
let tstop = 40 * period
let tmax = period / stepdiv
let tsim = 41 * period
save v(clk) v(q) v(vdd)
tran $&tmax $&tsim 0 $&tmax

* the clock as applied, 10 to 90 %, in the first judged cycle
let vsupply = v(vdd)[0]
let low = 0.1 * vsupply
let high = 0.9 * vsupply
meas tran applied_rise trig v(clk) val=$&low rise=9 targ v(clk) val=$&high rise=9
meas tran applied_fall trig v(clk) val=$&high fall=9 targ v(clk) val=$&low fall=9
let rise_ns = 1e9 * applied_rise
let fall_ns = 1e9 * applied_fall

* the bench's rule: 16 rises in 32 judged cycles, and a full swing in every output period
let half = vsupply / 2
let n = length(time)
let v0 = v(q)[0,n-2]
let v1 = v(q)[1,n-1]
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let up = (v0 lt half) * (v1 ge half)
let crossing = t0 + (half - v0) * (t1 - t0) / (v1 - v0 + 1 - up)
let rises = floor(mean(up * (crossing ge tstart) * (crossing lt tstop)) * (n - 1) + 0.5)
let full = 1
let k = 0
while k < 16
  let inside = (time ge tstart + 2 * k * period) * (time le tstart + 2 * (k + 1) * period)
  if vecmax(v(q) * inside) < 0.9 * vsupply
    let full = 0
  end
  if vecmin(v(q) * inside + (1 - inside) * vsupply) > 0.1 * vsupply
    let full = 0
  end
  let k = k + 1
end
echo edge: $&rises rises and full swing $&full with a rise of $&rise_ns ns and a fall of $&fall_ns ns

* a clock off its nominal edges judges nothing
if (abs(applied_rise - rise) > 0.01 * rise) | (abs(applied_fall - fall) > 0.01 * fall)
  echo edge: the applied edges are off the nominal rise of $&rise s and fall of $&fall s
  print rise_ns fall_ns
else
  let divides = (rises = 16) * full
  print divides rise_ns fall_ns
end
.endc
.end
