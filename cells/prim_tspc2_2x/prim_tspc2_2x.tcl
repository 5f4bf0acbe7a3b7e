# TSPC stage 2 in the isolated p-well
set plan [hantile::isolated_column_plan [hantile::tspc_stage_plan stage 2 wn 2.0 wp 2.0 ln {0.18 0.13} lp {0.13}]]
set cell [hantile::draw $plan]
hantile::place_pins [dict get $cell terminals]
