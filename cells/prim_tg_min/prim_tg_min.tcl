# narrowest one-finger transmission gate
set device [hantile::switch kind tg wn 0.30 wp 0.30 l 0.13 nfn 1 nfp 1]
hantile::place_pins [dict get $device terminals]
