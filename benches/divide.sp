* tspc_div2: divides, duty, power and clock-to-Q at one input frequency
.param vdd=1.2 vfbb=0 vnb={vfbb} vpb={max(vfbb, vdd-vfbb)} fin=3e9 cload=10f edge=30p sine=0
.csparam fin={fin} edge={edge} vdd={vdd} vnb={vnb} vpb={vpb}

Vdd vdd 0 {vdd}
Vnb vnb 0 {vnb}
Vpb vpb 0 {vpb}

* full-swing clock: a pulse with linear edges, or with sine=1 a bare sine
* The clock stops low after its rising edge at 40.25 periods, so that the last Q edge
* belongs to that clock edge and clock-to-Q can be counted back from it.
Vpulse pulse 0 pulse(0 1 {0.25/fin} {edge} {edge} {0.5/fin-edge} {1/fin})
Vsine wave 0 sin(0.5 0.5 {fin})
Vrun run 0 pwl(0 1 {40.75/fin+edge} 1 {40.75/fin+2*edge} 0)
Bclk clk 0 v = {vdd} * v(run) * ({sine} * v(wave) + (1 - {sine}) * v(pulse))

Xdut clk q vdd 0 vnb vpb tspc_div2
Cload q 0 {cload}

.control
set num_threads = 1
set filetype=ascii

* body-pin limits of the port table: VDD - VPB and VNB - VSS at most 0.4 V, VNB at most VPB
if (vdd - vpb > 0.4 + 1e-6) | (vnb > 0.4 + 1e-6) | (vnb > vpb + 1e-6)
  echo body pins: VDD $&vdd V VNB $&vnb V VPB $&vpb V are outside the port limits so nothing is run
  quit
end

* Below 100 MHz the dynamic nodes leak for long enough that the step must follow their charge,
* about 1 fC, which the default chgtol of 10 fC never does.
if fin < 100e6
  option chgtol=1e-17
end

let period = 1 / fin
let tstart = 8 * period
let tstop = 40 * period
let tmax = period / 200
* past the clock's stop, so that the last Q edge is in the run
let tsim = 43 * period
save v(clk) v(q) v(vdd) v(vnb) v(vpb) i(vdd) i(vnb) i(vpb)
tran $&tmax $&tsim 0 $&tmax
write divide.raw v(clk) v(q) v(vdd) v(vnb) v(vpb) i(vdd) i(vnb) i(vpb)

* the bench's rule: 16 rises in 32 judged cycles, and a full swing in every output period
let vsupply = v(vdd)[0]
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
  let top = vecmax(v(q) * inside)
  let bottom = vecmin(v(q) * inside + (1 - inside) * vsupply)
  if top < 0.9 * vsupply
    let full = 0
  end
  if bottom > 0.1 * vsupply
    let full = 0
  end
  let k = k + 1
end
let divides = (rises = 16) * full

* duty: mean high time over mean period, from the rising and falling crossings
let duty_pct = 0
if rises >= 2
  meas tran first when v(q)=$&half rise=1 td=$&tstart
  meas tran last when v(q)=$&half rise=$&rises td=$&tstart
  let high = 0
  let k = 1
  while k < rises
    meas tran rising when v(q)=$&half rise=$&k td=$&tstart
    meas tran falling when v(q)=$&half fall=$&k td=$&first
    let high = high + falling - rising
    let k = k + 1
  end
  let duty_pct = 100 * high / (last - first)
end

* mean current that each source delivers into the cell, and their power, over the judged window
meas tran idd avg i(vdd) from=$&tstart to=$&tstop
meas tran inb avg i(vnb) from=$&tstart to=$&tstop
meas tran ipb avg i(vpb) from=$&tstart to=$&tstop
let idd_avg_ua = -1e6 * idd
let inb_avg_na = -1e9 * inb
let ipb_avg_na = -1e9 * ipb
let power_uw = -1e6 * (vsupply * idd + v(vnb)[0] * inb + v(vpb)[0] * ipb)

* clock-to-Q, Q rising, from the clock edge that caused it. Every clock edge toggles Q once
* while the cell divides, so the Q edges are paired with the clock edges counted back from
* the last of each, after the clock has stopped.
if divides = 1
  let c0 = v(clk)[0,n-2]
  let c1 = v(clk)[1,n-1]
  let clock_up = (c0 lt half) * (c1 ge half)
  let down = (v0 ge half) * (v1 lt half)
  let falling_at = t0 + (half - v0) * (t1 - t0) / (v1 - v0 + (1 - down) * (1 + abs(v1 - v0)))
  let clocks = floor(mean(clock_up) * (n - 1) + 0.5)
  let edges = floor(mean(up + down) * (n - 1) + 0.5)
  meas tran last_clock when v(clk)=$&half rise=$&clocks
  let last_rise = vecmax(up * crossing)
  let last_fall = vecmax(down * falling_at)
  let tcq_last = max(last_rise, last_fall) - last_clock
  * the last Q rise and the clock edge paired with it
  let shift = 0
  if last_rise < last_fall
    let shift = 1
  end
  meas tran q_rise when v(q)=$&half rise=last
  let paired = clocks - shift
  meas tran c_paired when v(clk)=$&half rise=$&paired
  let tcq_ps = 1e12 * (q_rise - c_paired)
  echo clock-to-Q: $&clocks clock rises and $&edges Q edges, the last Q edge $&tcq_last s after the last clock rise
end

print divides duty_pct power_uw idd_avg_ua inb_avg_na ipb_avg_na
if divides = 1
  print tcq_ps
end
.endc
.end
