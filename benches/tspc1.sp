* TSPC first stage: CLK falling to OUT rising, IN low, into 10 fF
.param vdd=1.2 vfbb=0 cload=10f

Vdd vdd 0 {vdd}
Vnb vnb 0 {vfbb}
Vpb vpb 0 {vdd-vfbb}

* unit waveforms scaled to the supply
Vclk0 clk0 0 pwl(0 0 500p 0 530p 1 1000p 1 1030p 0)
Vin0 in0 0 pwl(0 1 700p 1 730p 0)
Eclk clk 0 value={vdd*v(clk0)}
Ein in 0 value={vdd*v(in0)}

Xdut in clk out vdd 0 vnb vpb prim_tspc1_1x
Cload out 0 {cload}

.control
tran 2p 2n
let half = v(vdd)[0] / 2
meas tran tcq trig v(clk) val=$&half fall=1 targ v(out) val=$&half rise=1
let tcq_ps = tcq * 1e12
print tcq_ps
.endc
.end
