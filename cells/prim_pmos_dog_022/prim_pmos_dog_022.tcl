# two 0.22 um PMOS fingers on dogbone diffusions, tapped above
set device [hantile::mos_array type pmos w 0.22 l 0.13 nf 2 taps top]
hantile::place_pins [dict get $device terminals]
