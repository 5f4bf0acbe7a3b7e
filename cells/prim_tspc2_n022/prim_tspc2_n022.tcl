# TSPC stage 2 in the isolated p-well, 0.5 um evaluate and 0.22 um clocked NMOS
set plan [hantile::isolated_column_plan [hantile::tspc_stage_plan stage 2 wn {0.5 0.22} wp 0.6 ln 0.13 lp 0.13]]
set cell [hantile::draw $plan]
hantile::place_pins [dict get $cell terminals]
