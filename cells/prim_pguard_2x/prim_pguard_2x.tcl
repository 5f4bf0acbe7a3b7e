# four-finger NMOS inside a wider P+ guard ring on the substrate
set device [hantile::mos_plan type nmos w 2.0 l 0.13 nf 4 dummies 1]
set ring [hantile::guard_ring kind p box [hantile::box_um [dict get $device bbox]] space 0.50 width 0.60]
set device [hantile::draw $device]
hantile::place_pins [hantile::joined_terminals {} $device ring_ $ring]
