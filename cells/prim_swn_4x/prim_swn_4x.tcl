# four-finger NMOS switch
set device [hantile::switch kind n wn 2.0 nfn 4]
hantile::place_pins [dict get $device terminals]
