# two-finger transmission gate of 2 um fingers
set device [hantile::switch kind tg wn 2.0 wp 2.0 nfn 2 nfp 2]
hantile::place_pins [dict get $device terminals]
