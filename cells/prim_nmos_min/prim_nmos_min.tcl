# narrowest NMOS fingers with dummies, tied by the least ptap that tap_strip takes
set device [hantile::mos_array type nmos w 0.30 l 0.135 nf 2 dummies 1]

# ptap 0.25 um below the source bar
lassign [dict get $device terminals source] - - sourceLow
set top [format %.3f [expr {$sourceLow - 0.25}]]
set bottom [format %.3f [expr {$top - 0.30}]]
set tap [hantile::tap_strip kind p box [list 0 $bottom 0.635 $top]]

hantile::place_pins [hantile::joined_terminals {} $device tap_ $tap]
