* tspc_div2: divides, duty, power and clock-to-Q at one input frequency
.param vdd=1.2 vfbb=0 fin=3e9 cload=10f edge=30p sine=0
.csparam fin={fin}

Vdd vdd 0 {vdd}
Vnb vnb 0 {vfbb}
Vpb vpb 0 {vdd-vfbb}
* full-swing clock: a pulse with linear edges, or with sine=1 a bare sine
Vpulse pulse 0 pulse(0 1 {0.25/fin} {edge} {edge} {0.5/fin-edge} {1/fin})
Vsine wave 0 sin(0.5 0.5 {fin})
Bclk clk 0 v = {vdd} * ({sine} * v(wave) + (1 - {sine}) * v(pulse))

Xdut clk q vdd 0 vnb vpb tspc_div2
Cload q 0 {cload}

.control
set num_threads = 1
set filetype=ascii
let period = 1 / fin
let tstart = 8 * period
let tstop = 40 * period
let tmax = period / 200
* one cycle past the window, so that a crossing on its edge can be measured
let tsim = 41 * period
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

* power from VDD and both body pins over the judged window
meas tran idd avg i(vdd) from=$&tstart to=$&tstop
meas tran inb avg i(vnb) from=$&tstart to=$&tstop
meas tran ipb avg i(vpb) from=$&tstart to=$&tstop
let power_uw = -1e6 * (vsupply * idd + v(vnb)[0] * inb + v(vpb)[0] * ipb)

* clock-to-Q within one input period: first judged Q rise after the last clock rise before it
let tcq_ps = 0
if rises >= 1
  let c0 = v(clk)[0,n-2]
  let c1 = v(clk)[1,n-1]
  let clock_up = (c0 lt half) * (c1 ge half)
  let clock_crossing = t0 + (half - c0) * (t1 - t0) / (c1 - c0 + 1 - clock_up)
  let tcq_ps = 1e12 * (first - vecmax(clock_up * clock_crossing * (clock_crossing lt first)))
end

print divides duty_pct power_uw tcq_ps
.endc
.end
