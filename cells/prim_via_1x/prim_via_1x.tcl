# one-finger NMOS, drain stacked up to TopMetal2 and gate up to Metal3
set cuts {1 1}
set device [hantile::mos_array type nmos w 1.0 l 0.13 nf 1 taps bottom]
set boxes [dict map {name terminal} [dict get $device terminals] {
    lmap value [lrange $terminal 1 4] {expr {round($value * 1000)}}
}]

# drain from the middle of its Metal2 bar
lassign [hantile::centre [dict get $boxes drain]] x y
set drain [hantile::via_stack from metal2 to metal7 cuts $cuts at [list [hantile::um $x] [hantile::um $y]]]

# The gate stack stands on the lower edge of the gate metal, so that its
# Metal1 landing keeps M1.b from the drain strips.
set landing [dict get [hantile::via_stack_plan from metal1 to metal3 cuts $cuts] terminals metal1]
lassign [hantile::centre [dict get $boxes gate]] x
set y [expr {[lindex [dict get $boxes gate] 1] + [lindex $landing 4]}]
set gate [hantile::via_stack from metal1 to metal3 cuts $cuts at [list [hantile::um $x] [hantile::um $y]]]

hantile::place_pins [hantile::joined_terminals {} $device drain_ $drain gate_ $gate]
