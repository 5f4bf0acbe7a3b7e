* tspc_div2 stand-in for bench tests: an ideal divide-by-2 that follows the clock instead
* whenever fin lies inside the windows wlo to whi or wlo2 to whi2, or the clock rises slower
* than elim
.param wlo=0 whi=0 wlo2=0 whi2=0 elim=1 rise=0 fin=0 qdelay=1p

.subckt tspc_div2 clk q vdd vss vnb vpb
aclock [clk] [clock] threshold
aflop back clock NULL NULL out back flop
aout [out] [divided] level
* a matched line delays Q by qdelay, which may exceed a clock period
Tdelay divided vss late vss z0=50 td={qdelay}
Rend late vss 50
Bq q vss v = ((fin > wlo) && (fin < whi) || (fin > wlo2) && (fin < whi2) || (rise > elim)) ? v(clk) : 2 * v(late)
.model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model level dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends
