# narrowest TSPC stage 3 in the isolated p-well, gate contacts centred on odd lengths
set plan [hantile::isolated_column_plan [hantile::tspc_stage_plan stage 3 wn 0.30 wp 0.30 ln {0.145 0.135} lp 0.145]]
set cell [hantile::draw $plan]
hantile::place_pins [dict get $cell terminals]
