# four-finger long-channel PMOS with dummies, tapped above and below
set device [hantile::mos_array type pmos w 2.0 l 0.5 nf 4 dummies 1 taps {bottom top}]
hantile::place_pins [dict get $device terminals]
