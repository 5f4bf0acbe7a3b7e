* tspc_div2: largest 10 to 90 % clock edge time that divides at 20 MHz, bisection on log edge time
.param vdd=1.2 vfbb=0 fin=20e6 cload=10f elo=0.1n ehi=20n edge=0.1n
.csparam fin={fin} elo={elo} ehi={ehi}

Vdd vdd 0 {vdd}
Vnb vnb 0 {vfbb}
Vpb vpb 0 {vdd-vfbb}
* linear ramps, so the 10 to 90 % time is 0.8 of the ramp
Vclk clk 0 pulse(0 {vdd} {0.25/fin} {edge/0.8} {edge/0.8} {0.5/fin-edge/0.8} {1/fin})

Xdut clk q vdd 0 vnb vpb tspc_div2
Cload q 0 {cload}

.control
set num_threads = 1
let period = 1 / fin
let tstart = 8 * period
let tstop = 40 * period
let tmax = period / 200
let tsim = 41 * period
set lo = "$&elo"
set hi = "$&ehi"
set outside = 0
if 2 * ehi / 0.8 > period
  set outside = 1
  echo edge: edges of $hi s do not fit, rise plus fall exceeds the period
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
  alterparam edge = $edge
  reset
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
  echo step $run at an edge of $edge s: divides $&divides
  set divides = "$&divides"
  setplot const

  if $run = 0
    if $divides = 0
      set outside = 1
      echo edge: no division at the bottom of the range, $lo s
    end
  else
    if $run = 1
      if $divides = 1
        set outside = 1
        echo edge: the top of the range, $hi s, still divides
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
  let edge_ns = $lo * 1e9
  print edge_ns
end
.endc
.end
