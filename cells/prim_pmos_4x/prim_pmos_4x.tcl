# four-finger long-channel PMOS with dummies, tapped above and below
set device [hantile::mos_array type pmos w 2.0 l 0.5 nf 4 dummies 1 taps {bottom top}]
set pins [dict get $device terminals]
hantile::pin D [dict get $pins drain] 1
hantile::pin G [dict get $pins gate] 2
hantile::pin S [dict get $pins source] 3
hantile::pin B [dict get $pins body] 4
