# TSPC stage 2 in the isolated p-well, clocked NMOS at 0.15 um
set plan [hantile::isolated_column_plan [hantile::tspc_stage_plan stage 2 wn {1.0 0.15} wp 1.0 ln 0.13 lp 0.13]]
set cell [hantile::draw $plan]
hantile::place_pins [dict get $cell terminals]
