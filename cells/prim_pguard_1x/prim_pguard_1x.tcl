# one-finger NMOS whose body is a P+ guard ring on the substrate
set device [hantile::mos_plan type nmos w 1.0 l 0.13 nf 1]
set ring [hantile::guard_ring kind p box [hantile::box_um [dict get $device bbox]] space 0.30]
set device [hantile::draw $device]
hantile::pins $device {D drain G gate S source}
hantile::pins $ring {B ring} 4
