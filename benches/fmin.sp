* tspc_div2: lowest dividing input frequency, bisection on log frequency from 1 to 100 MHz, then a fixed list
.param vdd=1.2 vfbb=0 vnb={vfbb} vpb={max(vfbb, vdd-vfbb)} fin=100e6 cload=10f edge=30p stepdiv=200
.csparam edge={edge} vdd={vdd} vnb={vnb} vpb={vpb} stepdiv={stepdiv}

Vdd vdd 0 {vdd}
Vnb vnb 0 {vnb}
Vpb vpb 0 {vpb}
Vclk clk 0 pulse(0 {vdd} {0.25/fin} {edge} {edge} {0.5/fin-edge} {1/fin})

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

* runs 0 and 1 are the top and the bottom of the range, then the bisection steps, then
* every frequency of the list above the result, since a window can open above the boundary
set lo = 1e6
set hi = 100e6
set steps = 7
set list = ( 1.5e6 2e6 3e6 5e6 7e6 10e6 15e6 20e6 30e6 50e6 70e6 )
set topfails = 0
set window = 0
set run = 0
let count = $steps + 2 + $#list
set last = "$&count"
while $run < $last
  if $run = 0
    set fin = $hi
  else
    if $run = 1
      set fin = $lo
    else
      if $run < $steps + 2
        let middle = sqrt($lo * $hi)
        set fin = "$&middle"
      else
        let item = $run - $steps - 1
        set fin = $list[$&item]
        if $fin <= $hi
          let next = $run + 1
          set run = "$&next"
          continue
        end
      end
    end
  end
  alterparam fin = $fin
  reset
  let period = 1 / $fin
  let tstart = 8 * period
  let tstop = 40 * period
  let tmax = period / stepdiv
  let tsim = 41 * period
  save v(q) v(vdd)
  tran $&tmax $&tsim 0 $&tmax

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
    if vecmax(v(q) * inside) < 0.9 * vsupply
      let full = 0
    end
    if vecmin(v(q) * inside + (1 - inside) * vsupply) > 0.1 * vsupply
      let full = 0
    end
    let k = k + 1
  end
  let divides = (rises = 16) * full
  echo step $run at $fin Hz: divides $&divides with $&rises rises
  set divides = "$&divides"
  destroy all

  if $run = 0
    if $divides = 0
      set topfails = 1
      break
    end
  else
    if $run = 1
      if $divides = 1
        set hi = $lo
        let skip = $steps + 2
        set run = "$&skip"
        continue
      end
    else
      if $run < $steps + 2
        if $divides = 1
          set hi = $fin
        else
          set lo = $fin
        end
      else
        if $divides = 0
          set window = $fin
        end
      end
    end
  end
  let next = $run + 1
  set run = "$&next"
end

if $topfails = 1
  echo fmin: no division at the top of the range, $hi Hz
else
  if $window = 0
    let fmin_mhz = $hi / 1e6
    print fmin_mhz
  else
    * the cell works from the list frequency above the highest failing one
    set above = 100e6
    let item = $#list
    while item > 0
      set candidate = $list[$&item]
      if $candidate > $window
        set above = $candidate
      end
      let item = item - 1
    end
    echo fmin: the bisection ended at $hi Hz and the list fails up to $window Hz
    let fmin_mhz = $above / 1e6
    let window_mhz = $window / 1e6
    print fmin_mhz window_mhz
  end
end
.endc
.end
