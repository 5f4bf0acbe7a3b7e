# one-finger transmission gate
set device [hantile::switch kind tg wn 1.0 wp 1.0 nfn 1 nfp 1]
hantile::place_pins [dict get $device terminals]
