# narrowest inverter in the isolated p-well
set plan [hantile::isolated_column_plan [hantile::inverter_plan wn 0.30 wp 0.30 l 0.13]]
set cell [hantile::draw $plan]
hantile::place_pins [dict get $cell terminals]
