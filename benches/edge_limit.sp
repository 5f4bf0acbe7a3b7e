* tspc_div2: largest equal rise and fall (10 to 90 %) that still divides, bisection on log edge time
.param vdd=1.2 vfbb=0 vnb={vfbb} vpb={max(vfbb, vdd-vfbb)} fin=10e6 cload=10f elo=1n ehi={0.4/fin} stepdiv=400
.param rise=1n fall={rise}
.csparam fin={fin} elo={elo} ehi={ehi} vdd={vdd} vnb={vnb} vpb={vpb} stepdiv={stepdiv}

Vdd vdd 0 {vdd}
Vnb vnb 0 {vnb}
Vpb vpb 0 {vpb}

* the clock of the edge bench: linear ramps, the flat parts sharing what the ramps leave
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
let tstart = 8 * period
let tstop = 40 * period
let tmax = period / stepdiv
let tsim = 41 * period
set lo = "$&elo"
set hi = "$&ehi"
set outside = 0
set top = 0
if 2 * ehi / 0.8 > period * (1 + 1e-9)
  set outside = 1
  echo edge: edges of $hi s do not fit one period
end

* run 0 is the bottom of the range, run 1 the top, then the bisection steps
set steps = 7
set run = 0
while $run < $steps + 2
  if $outside = 1
    break
  end
  if $run = 0
    set edge = $lo
  else
    if $run = 1
      set edge = $hi
    else
      let middle = sqrt($lo * $hi)
      set edge = "$&middle"
    end
  end
  alterparam rise = $edge
  alterparam fall = $edge
  reset
  save v(clk) v(q) v(vdd)
  tran $&tmax $&tsim 0 $&tmax

  * the clock as applied must have the edges asked for
  let vsupply = v(vdd)[0]
  let low = 0.1 * vsupply
  let high = 0.9 * vsupply
  meas tran applied_rise trig v(clk) val=$&low rise=9 targ v(clk) val=$&high rise=9
  meas tran applied_fall trig v(clk) val=$&high fall=9 targ v(clk) val=$&low fall=9
  if (abs(applied_rise - $edge) > 0.01 * $edge) | (abs(applied_fall - $edge) > 0.01 * $edge)
    echo edge: the applied edges $&applied_rise s and $&applied_fall s are off the nominal $edge s
    set outside = 1
    break
  end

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
  let divides = (rises = 16) * full
  echo step $run at an edge of $edge s: divides $&divides
  set divides = "$&divides"
  destroy all

  if $run = 0
    if $divides = 0
      set outside = 1
      echo edge: no division at the bottom of the range $lo s
    end
  else
    if $run = 1
      if $divides = 1
        set top = 1
        echo edge: the top of the range $hi s still divides and stands as a lower bound
        break
      end
    else
      if $divides = 1
        set lo = $edge
      else
        set hi = $edge
      end
    end
  end
  let next = $run + 1
  set run = "$&next"
end

if $outside = 0
  if $top = 1
    let edge_lower_ns = $hi * 1e9
    print edge_lower_ns
  else
    let edge_ns = $lo * 1e9
    print edge_ns
  end
end
.endc
.end
