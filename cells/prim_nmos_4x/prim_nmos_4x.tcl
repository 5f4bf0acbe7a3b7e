# four-finger NMOS with shorted end dummies, tapped on all sides
set device [hantile::mos_array type nmos w 2.0 l 0.13 nf 4 dummies 1 taps {bottom top left right}]
set pins [dict get $device terminals]
hantile::pin D [dict get $pins drain] 1
hantile::pin G [dict get $pins gate] 2
hantile::pin S [dict get $pins source] 3
hantile::pin B [dict get $pins body] 4
