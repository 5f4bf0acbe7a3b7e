# one-finger PMOS in its own NWell, tapped above
set device [hantile::mos_array type pmos w 1.0 l 0.13 nf 1 taps top]
hantile::place_pins [dict get $device terminals]
