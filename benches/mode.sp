* tspc_div2: into low-power mode and back with the pins ramped in order, dividing after each change
.param vdd=1.2 vfbb=0 vnb={vfbb} vpb={max(vfbb, vdd-vfbb)}
.param vdd_lp=0.8 vfbb_lp=0.4 vnb_lp={vfbb_lp} vpb_lp={max(vfbb_lp, vdd_lp-vfbb_lp)}
.param fin=0.5e9 cload=10f edge=30p ramp=10n
.csparam fin={fin} ramp={ramp} vdd={vdd} vnb={vnb} vpb={vpb} vdd_lp={vdd_lp} vnb_lp={vnb_lp} vpb_lp={vpb_lp}
* 40 cycles in each mode; the ramps start at t1 (down) and t2 (up)
.param t1={40/fin} t2={80/fin+3*ramp}

* down: VDD, then VPB, then VNB; up: VNB, then VPB, then VDD
Vdd vdd 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp} {vdd_lp} {t2+2*ramp} {vdd_lp} {t2+3*ramp} {vdd})
Vpb vpb 0 pwl(0 {vpb} {t1+ramp} {vpb} {t1+2*ramp} {vpb_lp} {t2+ramp} {vpb_lp} {t2+2*ramp} {vpb})
Vnb vnb 0 pwl(0 {vnb} {t1+2*ramp} {vnb} {t1+3*ramp} {vnb_lp} {t2} {vnb_lp} {t2+ramp} {vnb})

* full-swing clock that follows VDD
Vunit unit 0 pulse(0 1 {0.25/fin} {edge} {edge} {0.5/fin-edge} {1/fin})
Bclk clk 0 v = v(vdd) * v(unit)

Xdut clk q vdd 0 vnb vpb tspc_div2
Cload q 0 {cload}

.control
set num_threads = 1

* body-pin limits of the port table in both modes: VDD - VPB and VNB - VSS at most 0.4 V, VNB at most VPB
if (vdd - vpb > 0.4 + 1e-6) | (vnb > 0.4 + 1e-6) | (vnb > vpb + 1e-6)
  echo body pins: VDD $&vdd V VNB $&vnb V VPB $&vpb V are outside the port limits so nothing is run
  quit
end
if (vdd_lp - vpb_lp > 0.4 + 1e-6) | (vnb_lp > 0.4 + 1e-6) | (vnb_lp > vpb_lp + 1e-6)
  echo body pins: VDD $&vdd_lp V VNB $&vnb_lp V VPB $&vpb_lp V are outside the port limits so nothing is run
  quit
end

let period = 1 / fin
let t1 = 40 * period
let t2 = 80 * period + 3 * ramp
let tmax = period / 200
let tsim = 120 * period + 6 * ramp + period
save v(q) i(vdd) i(vnb) i(vpb)
tran $&tmax $&tsim 0 $&tmax

* the bench's rule in each mode: 16 rises in 32 judged cycles, and a full swing in every output period
let starts = vector(3)
let starts[0] = 8 * period
let starts[1] = t1 + 3 * ramp + 8 * period
let starts[2] = t2 + 3 * ramp + 8 * period
let supplies = vector(3)
let supplies[0] = vdd
let supplies[1] = vdd_lp
let supplies[2] = vdd
let judged = vector(3)
let n = length(time)
let t0 = time[0,n-2]
let t1v = time[1,n-1]
let w = 0
while w < 3
  let tstart = starts[w]
  let tstop = tstart + 32 * period
  let vsupply = supplies[w]
  let half = vsupply / 2
  let v0 = v(q)[0,n-2]
  let v1 = v(q)[1,n-1]
  let up = (v0 lt half) * (v1 ge half)
  let crossing = t0 + (half - v0) * (t1v - t0) / (v1 - v0 + 1 - up)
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
  let judged[w] = (rises = 16) * full
  echo mode window $&w from $&tstart s: $&rises rises, full swing $&full
  let w = w + 1
end
let divides_lowpower = judged[1]
let divides_nominal = judged[0] * judged[2]
let divides = divides_lowpower * divides_nominal

* peak body-pin currents while the pins ramp, each averaged over one input period so that
* the junction charge moved by every clock edge cancels and the DC forward current remains
let ivnb_peak_ua = 0
let ivpb_peak_ua = 0
let p = 0
while p < 2 * 3 * ramp / period
  let from = t1 + p * period
  if p >= 3 * ramp / period
    let from = t2 + (p - 3 * ramp / period) * period
  end
  let to = from + period
  meas tran nb avg i(vnb) from=$&from to=$&to
  meas tran pb avg i(vpb) from=$&from to=$&to
  let ivnb_peak_ua = max(ivnb_peak_ua, 1e6 * abs(nb))
  let ivpb_peak_ua = max(ivpb_peak_ua, 1e6 * abs(pb))
  let p = p + 1
end
print divides divides_lowpower divides_nominal ivnb_peak_ua ivpb_peak_ua
.endc
.end
