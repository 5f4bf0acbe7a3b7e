# the same array of 2 um units
set array [hantile::mim_array unit 2.0 rings 1]
hantile::place_pins [dict get $array terminals]
