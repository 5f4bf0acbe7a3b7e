# two-finger NMOS in the isolated p-well, with a substrate tap outside

set device [hantile::mos_plan type nmos w 1.0 l 0.13 nf 2]
set well [hantile::iso_well box [hantile::box_um [dict get $device bbox]]]
set device [hantile::draw $device]

# substrate tie, NBL.f clear of the nBuLay
lassign [dict get $well bbox] x1 y1 x2 y2
set gap [expr {[hantile::rule_um NBL.f] + 0.1}]
set top [expr {$y1 - $gap}]
set substrate [hantile::tap_strip p [list $x1 [expr {$top - 0.3}] $x2 $top]]

set next [hantile::pins $device {D drain G gate S source}]
set next [hantile::pins $well {VNB body VPB ring} $next]
hantile::pins $substrate {VSS tap} $next
