# one-finger NMOS with its substrate tap, inside an n-well guard ring
set device [hantile::mos_plan type nmos w 1.0 l 0.13 nf 1 taps bottom]
set ring [hantile::guard_ring kind n box [hantile::box_um [dict get $device bbox]]]
set device [hantile::draw $device]
hantile::place_pins [hantile::joined_terminals {} $device ring_ $ring]
