# two-finger NMOS in the isolated p-well, inside a P+ guard ring

set device [hantile::mos_plan type nmos w 1.0 l 0.13 nf 2]
set well [hantile::iso_well box [hantile::box_um [dict get $device bbox]]]
set device [hantile::draw $device]

# P+ guard ring on the substrate, NBL.f clear of the nBuLay
set substrate [hantile::guard_ring kind p box [dict get $well bbox]]

hantile::place_pins [hantile::joined_terminals {} $device well_ $well substrate_ $substrate]
