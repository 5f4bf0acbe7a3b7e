* probe: divide-by-2 from the stage and inverter schematics, clock edge study
* run with: tclsh char/probe.tcl char/probes/slow_clock.sp
.lib cornerMOSlv.lib mos_tt
.include ../../cells/prim_tspc1_1x/prim_tspc1_1x.spice
.include ../../cells/prim_tspc2_1x/prim_tspc2_1x.spice
.include ../../cells/prim_tspc3_1x/prim_tspc3_1x.spice
.include ../../cells/prim_inv_1x/prim_inv_1x.spice
.param vdd=1.2 vfbb=0 fin=100e6 edge=30p source=0

Vdd vdd 0 {vdd}
Vnb vnb 0 {vfbb}
Vpb vpb 0 {vdd-vfbb}

* clock: a full-swing sine, or a pulse with linear edges of the given time
Vsine sine 0 sin({vdd/2} {vdd/2} {fin})
Vpulse pulse 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
Xb1 sine ck1 vdd 0 vnb vpb prim_inv_1x
Xb2 ck1 ck2 vdd 0 vnb vpb prim_inv_1x
Eclk clk 0 value={source == 0 ? v(pulse) : (source == 1 ? v(sine) : v(ck2))}

Xs1 qb clk x vdd 0 vnb vpb prim_tspc1_1x
Xs2 x clk y vdd 0 vnb vpb prim_tspc2_1x
Xs3 y clk qb vdd 0 vnb vpb prim_tspc3_1x
Xo1 qb b1 vdd 0 vnb vpb prim_inv_1x
Xo2 b1 q vdd 0 vnb vpb prim_inv_1x
Cload q 0 10f

.control
* cases 0 to 4: linear edges of 30 ps, 1, 2, 2.5 and 3 ns; 5: bare sine;
* 6: sine through two inverters
foreach case 0 1 2 3 4 5 6
  alterparam source = 0
  if $case = 5
    alterparam source = 1
  end
  if $case = 6
    alterparam source = 2
  end
  if $case = 0
    alterparam edge = 30p
  end
  if $case = 1
    alterparam edge = 1n
  end
  if $case = 2
    alterparam edge = 2n
  end
  if $case = 3
    alterparam edge = 2.5n
  end
  if $case = 4
    alterparam edge = 3n
  end
  reset
  tran 20p 400n
  let half = v(vdd)[0] / 2
  let n = length(time)
  let qhigh = v(q) gt half
  let chigh = v(clk) gt half
  let late = time gt 80n
  let qrise = (qhigh[1,n-1] - qhigh[0,n-2]) gt 0
  let crise = (chigh[1,n-1] - chigh[0,n-2]) gt 0
  let q_rises = mean(qrise * late[1,n-1]) * (n - 1)
  let clk_rises = mean(crise * late[1,n-1]) * (n - 1)
  echo case $case
  print clk_rises q_rises
  destroy all
end
.endc
.end
