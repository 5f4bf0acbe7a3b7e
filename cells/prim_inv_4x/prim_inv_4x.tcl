# four-finger inverter in the isolated p-well
set plan [hantile::isolated_column_plan [hantile::inverter_plan wn 1.0 wp 2.0 l 0.13 nfn 4 nfp 4]]
set cell [hantile::draw $plan]
hantile::place_pins [dict get $cell terminals]
