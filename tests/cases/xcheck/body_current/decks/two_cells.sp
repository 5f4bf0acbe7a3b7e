* body-current test run at tt, 0.8 V, 125 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 125
.include cells.spice
.param vdd=0.8 vfbb=0.4 clock=0
Vdd vdd 0 {vdd}
Vnb vnb 0 {vfbb}
Vpb vpb 0 {vdd-vfbb}
Vclk clk 0 {clock * vdd}
Xdut clk q vdd 0 vnb vpb tspc_div2
Xspare clk q2 vdd 0 vnb vpb tspc_div2
.control
set num_threads = 1
set filetype = ascii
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
