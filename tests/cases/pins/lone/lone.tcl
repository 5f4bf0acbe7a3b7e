# A lone ptap with its one port, for the pin table's make cases
set tap [hantile::tap_strip kind p box {0 0 0.3 0.635}]
hantile::place_pins [dict get $tap terminals]
