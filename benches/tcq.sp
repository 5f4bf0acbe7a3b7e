* tspc_div2: clock edges 20 and 25 arrive late, so that the Q edges they cause can be told apart
.param vdd=1.2 vfbb=0 vnb={vfbb} vpb={max(vfbb, vdd-vfbb)} fin=3e9 cload=10f edge=30p
.param late={1/(16*fin)}
.csparam fin={fin} edge={edge} late={late} vdd={vdd} vnb={vnb} vpb={vpb}

Vdd vdd 0 {vdd}
Vnb vnb 0 {vnb}
Vpb vpb 0 {vpb}

* the gate hands the clock to the late copy for one cycle around each of the two edges,
* switching at whole periods, while both copies are low
Vearly early 0 pulse(0 1 {0.25/fin} {edge} {edge} {0.5/fin-edge} {1/fin})
Vlate delayed 0 pulse(0 1 {0.25/fin+late} {edge} {edge} {0.5/fin-edge} {1/fin})
Vgate gate 0 pwl(0 0 {20/fin} 0 {20/fin+edge} 1 {21/fin} 1 {21/fin+edge} 0
+ {25/fin} 0 {25/fin+edge} 1 {26/fin} 1 {26/fin+edge} 0)
Bclk clk 0 v = {vdd} * (v(early) * (1 - v(gate)) + v(delayed) * v(gate))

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

let period = 1 / fin
let tmax = period / 200
let tsim = 32 * period
save v(clk) v(q) v(vdd)
tran $&tmax $&tsim 0 $&tmax
write tcq.raw v(clk) v(q) v(vdd)
let late_ps = 1e12 * late
print late_ps
.endc
.end
