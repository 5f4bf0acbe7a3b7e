* tspc_div2: highest dividing input frequency, bisection between flo and fhi
.param vdd=1.2 vfbb=0 vnb={vfbb} vpb={max(vfbb, vdd-vfbb)} fin=1e9 cload=10f edge=30p flo=1e9 fhi=12e9
.csparam flo={flo} fhi={fhi} vdd={vdd} vnb={vnb} vpb={vpb}

Vdd vdd 0 {vdd}
Vnb vnb 0 {vnb}
Vpb vpb 0 {vpb}
Vclk clk 0 pulse(0 {vdd} {0.25/fin} {edge} {edge} {0.5/fin-edge} {1/fin})

Xdut clk q vdd 0 vnb vpb tspc_div2
Cload q 0 {cload}

.control
set num_threads = 1
set filetype = ascii

* body-pin limits of the port table: VDD - VPB and VNB - VSS at most 0.4 V, VNB at most VPB
if (vdd - vpb > 0.4 + 1e-6) | (vnb > 0.4 + 1e-6) | (vnb > vpb + 1e-6)
  echo body pins: VDD $&vdd V VNB $&vnb V VPB $&vpb V are outside the port limits so nothing is run
  quit
end

* run 0 is the bottom of the range, run 1 the top, then the bisection steps;
* fmax_pass.raw and fmax_fail.raw keep the final bracket
set lo = "$&flo"
set hi = "$&fhi"
set steps = 7
set outside = 0
set run = 0
while $run < $steps + 2
  if $run = 0
    set fin = $lo
  else
    if $run = 1
      set fin = $hi
    else
      let middle = ($lo + $hi) / 2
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
  save v(clk) v(q) v(vdd) v(vnb) v(vpb) i(vdd) i(vnb) i(vpb)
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
  if $divides = 1
    write fmax_pass.raw v(clk) v(q) v(vdd) v(vnb) v(vpb) i(vdd) i(vnb) i(vpb)
  else
    write fmax_fail.raw v(clk) v(q) v(vdd) v(vnb) v(vpb) i(vdd) i(vnb) i(vpb)
  end
  destroy all

  if $run = 0
    if $divides = 0
      set outside = 1
      echo fmax: no division at the bottom of the range, $lo Hz
      break
    end
  else
    if $run = 1
      if $divides = 1
        set outside = 1
        echo fmax: the top of the range, $hi Hz, still divides
        break
      end
    else
      if $divides = 1
        set lo = $fin
      else
        set hi = $fin
      end
    end
  end
  let next = $run + 1
  set run = "$&next"
end

if $outside = 0
  let fmax_ghz = $lo / 1e9
  print fmax_ghz
end
.endc
.end
