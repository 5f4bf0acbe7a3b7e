# four-finger NMOS with shorted end dummies, tapped on all sides
set device [hantile::mos_array type nmos w 2.0 l 0.13 nf 4 dummies 1 taps {bottom top left right}]
hantile::place_pins [dict get $device terminals]
