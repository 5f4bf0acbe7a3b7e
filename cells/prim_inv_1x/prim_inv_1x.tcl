# inverter, NMOS in the isolated p-well, PMOS in the ring's NWell
set plan [hantile::isolated_column_plan [hantile::inverter_plan wn 1.0 wp 2.0 l 0.13]]
set cell [hantile::draw $plan]
hantile::place_pins [dict get $cell terminals]
