# one-finger NMOS with a substrate tap below
set device [hantile::mos_array type nmos w 1.0 l 0.13 nf 1 taps bottom]
set pins [dict get $device terminals]
hantile::pin D [dict get $pins drain] 1
hantile::pin G [dict get $pins gate] 2
hantile::pin S [dict get $pins source] 3
hantile::pin B [dict get $pins body] 4
