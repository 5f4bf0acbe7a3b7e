* probe: body current of one PMOS when VPB falls before VDD, tt at 125 C
* run with: tclsh char/probe.tcl char/probes/mode_order.sp
.lib cornerMOSlv.lib mos_tt
.include ../../cells/prim_pmos_1x/prim_pmos_1x.spice
.temp 125
.param vdd=1.2 vpb=1.2

Vdd vdd 0 {vdd}
Vpb vpb 0 {vpb}
* off, drain and source at the supply as in a held TSPC node
Xdut vdd vdd vdd vpb prim_pmos_1x

.control
* case 0: nominal; 1: low-power; 2: VPB at 0.4 V before VDD leaves 1.2 V
foreach case 0 1 2
  alterparam vdd = 1.2
  alterparam vpb = 1.2
  if $case = 1
    alterparam vdd = 0.8
    alterparam vpb = 0.4
  end
  if $case = 2
    alterparam vpb = 0.4
  end
  reset
  op
  let ivpb_na = abs(i(vpb)) * 1e9
  echo case $case
  print ivpb_na
  destroy all
end
.endc
.end
