# A PMOS whose P+ is NW.c from the isolated p-well, in an NWell that merges
# with the ring. nBuLay under that whole NWell keeps it an sg13_lv_pmos.

set nmos [hantile::mos_plan type nmos w 1.0 l 0.13 nf 1]
set content [hantile::box_um [dict get $nmos bbox]]
set probe [hantile::iso_well_plan box $content ring_taps {bottom top left}]
lassign [dict get $probe info hole] hx1 hy1 hx2 hy2

# P+ starts NW.c right of the p-well, centred on it
set pmos [hantile::mos_plan type pmos w 2.0 l 0.13 nf 2]
lassign [dict get $pmos info active] ax1 ay1 ax2 ay2
set dx [expr {$hx2 + [hantile::rule NW.c] - $ax1}]
set dy [expr {($hy1 + $hy2) / 2 - ($ay1 + $ay2) / 2}]
set dy [expr {5 * ($dy / 5)}]
set pmos [hantile::shift $pmos $dx $dy]

# the extension must be wider than pnp.band, or its P+ reads as a pnpMPA
lassign [lrange [dict get $pmos terminals well] 1 4] wx1 wy1 wx2 wy2
set wx2 [expr {max($wx2, $wx1 + [hantile::rule pnp.band] + 100)}]
set extend [hantile::box_um [list $wx1 $wy1 $wx2 $wy2]]

set well [hantile::iso_well box $content ring_taps {bottom top left} extend [list $extend]]
set n [hantile::draw $nmos]
set p [hantile::draw $pmos]

# P+ guard ring on the substrate, NBL.f clear of the nBuLay
set substrate [hantile::guard_ring kind p box [dict get $well bbox]]

hantile::place_pins [hantile::joined_terminals {} $n p_ $p well_ $well substrate_ $substrate]
