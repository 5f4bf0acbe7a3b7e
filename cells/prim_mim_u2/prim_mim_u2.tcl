# the same array of 2 um units
set array [hantile::mim_array unit 2.0 rings 1]
hantile::pins $array {C1 c1 C2 c2 BOT bottom DUM dummy}
