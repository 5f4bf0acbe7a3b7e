* tspc_div2: DC current of each body pin, clock held low and held high
.param vdd=0.8 vfbb=0.4 vnb={vfbb} vpb={max(vfbb, vdd-vfbb)} cload=10f clock=0
.csparam vdd={vdd} vnb={vnb} vpb={vpb}

Vdd vdd 0 {vdd}
Vnb vnb 0 {vnb}
Vpb vpb 0 {vpb}
Vclk clk 0 {clock * vdd}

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

* bias_low.raw and bias_high.raw keep every node and source current of both points
op
write bias_low.raw all
set nb_low = "$&i(vnb)"
set pb_low = "$&i(vpb)"
destroy all
alterparam clock = 1
reset
op
write bias_high.raw all
set nb_high = "$&i(vnb)"
set pb_high = "$&i(vpb)"
destroy all

echo clock low: I(VNB) $nb_low A, I(VPB) $pb_low A
echo clock high: I(VNB) $nb_high A, I(VPB) $pb_high A
let low = abs($nb_low) + abs($pb_low)
let high = abs($nb_high) + abs($pb_high)
let ivnb_na = 1e9 * max(abs($nb_low), abs($nb_high))
let ivpb_na = 1e9 * max(abs($pb_low), abs($pb_high))
let ibias_ua = 1e6 * max(low, high)
print ivnb_na ivpb_na ibias_ua
.endc
.end
