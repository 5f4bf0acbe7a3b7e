* tspc_div2 stand-in for bench tests: an ideal divide-by-2 that follows the clock instead
* whenever fin lies inside the windows wlo to whi or wlo2 to whi2, or the clock rises slower
* than elim
.param wlo=0 whi=0 wlo2=0 whi2=0 elim=1 rise=0 fin=0

.subckt tspc_div2 clk q vdd vss vnb vpb
aclock [clk] [clock] threshold
aflop back clock nothing nothing out back flop
aout [out] [divided] level
Bq q vss v = ((fin > wlo) && (fin < whi) || (fin > wlo2) && (fin < whi2) || (rise > elim)) ? v(clk) : v(divided)
.model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p)
.model level dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends
