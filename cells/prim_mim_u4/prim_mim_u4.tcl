# filter MIM array: C1 one 4 um unit, C2 the eight around it, dummies outside
set array [hantile::mim_array unit 4.0 rings 1]
hantile::place_pins [dict get $array terminals]
