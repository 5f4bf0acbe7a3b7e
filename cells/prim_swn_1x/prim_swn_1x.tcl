# one-finger NMOS switch with its substrate tap
set device [hantile::switch kind n wn 1.0 nfn 1]
hantile::place_pins [dict get $device terminals]
