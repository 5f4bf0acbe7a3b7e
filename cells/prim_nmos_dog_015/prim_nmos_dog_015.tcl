# one-finger 0.15 um NMOS on dogbone diffusions, substrate tap below
set device [hantile::mos_array type nmos w 0.15 l 0.13 nf 1 taps bottom]
hantile::place_pins [dict get $device terminals]
