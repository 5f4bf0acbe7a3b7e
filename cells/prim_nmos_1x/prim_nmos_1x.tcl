# one-finger NMOS with a substrate tap below
set device [hantile::mos_array type nmos w 1.0 l 0.13 nf 1 taps bottom]
hantile::pins $device {D drain G gate S source B body}
