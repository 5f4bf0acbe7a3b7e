* run at ff, 0.8 V, 125 C, cap bcs
.lib models/cornerMOSlv.lib mos_ff
.lib models/cornerCAP.lib cap_bcs
.option seed=1 
.temp 125
.param vdd=0.8
.param cload=1e-14
.param stepdiv=@STEPDIV@
.param vfbb=0.4
.include cells.spice
.param vdd=1.2 vfbb=0 vnb={vfbb} vpb={max(vfbb, vdd-vfbb)} fin=100e6 cload=10f edge=30p stepdiv=200
.csparam edge={edge} vdd={vdd} vnb={vnb} vpb={vpb} stepdiv={stepdiv}
Vdd vdd 0 {vdd}
Vnb vnb 0 {vnb}
Vpb vpb 0 {vpb}
Vclk clk 0 pulse(0 {vdd} {0.25/fin} {edge} {edge} {0.5/fin-edge} {1/fin})
Xdut clk q vdd 0 vnb vpb tspc_div2
Cload q 0 {cload}
.control
set num_threads = 1
alterparam fin = 1e6
reset
let period = 1 / 1e6
let tmax = period / stepdiv
tran $&tmax 41u 0 $&tmax
.endc
.param vdd=0.8
.param cload=1e-14
.param stepdiv=@STEPDIV@
.param vfbb=0.4
.end
