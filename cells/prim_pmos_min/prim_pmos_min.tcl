# narrowest PMOS fingers with dummies, tapped on every side
set device [hantile::mos_array type pmos w 0.30 l 0.145 nf 2 dummies 1 taps {bottom top left right}]
hantile::place_pins [dict get $device terminals]
