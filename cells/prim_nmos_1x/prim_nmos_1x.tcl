# one-finger NMOS with a substrate tap below
set device [hantile::mos_array type nmos w 1.0 l 0.13 nf 1 taps bottom]
hantile::place_pins [dict get $device terminals]
