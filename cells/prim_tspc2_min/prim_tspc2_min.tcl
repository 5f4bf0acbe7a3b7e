# narrowest TSPC stage 2 in the isolated p-well, gate contacts centred on odd lengths
set plan [hantile::isolated_column_plan [hantile::tspc_stage_plan stage 2 wn 0.30 wp 0.30 ln {0.135 0.145} lp 0.135]]
set cell [hantile::draw $plan]
hantile::place_pins [dict get $cell terminals]
