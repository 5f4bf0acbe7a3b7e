* tspc_div2: lowest dividing input frequency, bisection on log frequency from 1 to 100 MHz
.param vdd=1.2 vfbb=0 fin=100e6 cload=10f edge=30p
.csparam edge={edge}

Vdd vdd 0 {vdd}
Vnb vnb 0 {vfbb}
Vpb vpb 0 {vdd-vfbb}
Vclk clk 0 pulse(0 {vdd} {0.25/fin} {edge} {edge} {0.5/fin-edge} {1/fin})

Xdut clk q vdd 0 vnb vpb tspc_div2
Cload q 0 {cload}

.control
set num_threads = 1
* run 0 is the top of the range, run 1 the bottom, then the bisection steps
set lo = 1e6
set hi = 100e6
set steps = 7
set topfails = 0
set run = 0
while $run < $steps + 2
  if $run = 0
    set fin = $hi
  else
    if $run = 1
      set fin = $lo
    else
      let middle = sqrt($lo * $hi)
      set fin = "$&middle"
      destroy all
    end
  end
  alterparam fin = $fin
  reset
  let period = 1 / $fin
  let tstart = 8 * period
  let tstop = 40 * period
  let tmax = period / 200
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
  echo step $run at $fin Hz: divides $&divides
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
        break
      end
    else
      if $divides = 1
        set hi = $fin
      else
        set lo = $fin
      end
    end
  end
  let next = $run + 1
  set run = "$&next"
end

if $topfails = 1
  echo fmin: no division at the top of the range, $hi Hz
else
  let fmin_mhz = $hi / 1e6
  print fmin_mhz
end
.endc
.end
