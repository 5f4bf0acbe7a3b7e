# four-finger NMOS tapped on two sides, inside a wider n-well guard ring
set device [hantile::mos_plan type nmos w 2.0 l 0.13 nf 4 taps {bottom top}]
set ring [hantile::guard_ring kind n box [hantile::box_um [dict get $device bbox]] space 0.80 width 0.60]
set device [hantile::draw $device]
hantile::place_pins [hantile::joined_terminals {} $device ring_ $ring]
