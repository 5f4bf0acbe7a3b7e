# Contacted tap strips

namespace eval hantile::tap {
    variable defaults [dict create \
        kind p  \
        box  {} \
    ]
}

# shapes and Metal1 box of one strip, box in nm
proc hantile::tap_shapes {kind box} {
    set diffusion [dict get {p psd n nsd} $kind]
    set contact [dict get {p psc n nsc} $kind]
    set enclosure [rule Cnt.c]
    set endcap [rule M1.c1]
    lassign $box x1 y1 x2 y2
    set cut [list [expr {$x1 + $enclosure}] [expr {$y1 + $enclosure}] \
                  [expr {$x2 - $enclosure}] [expr {$y2 - $enclosure}]]

    # Metal1 M1.c1 past the cuts all round, so a via1 can land on it
    set metal [grow $cut $endcap]
    set shapes [list [list $diffusion {*}$box] [list $contact {*}$cut] [list metal1 {*}$metal]]
    return [list $shapes $metal]
}

# strips inside a box on chosen sides, terminals PREFIX_SIDE
proc hantile::tap_ring {kind outer width sides prefix} {
    set strips [frame $outer [grow $outer -$width]]
    set shapes {}
    set terminals [dict create]
    foreach side $sides {
        set box [dict get $strips $side]
        if {$side in {left right}} {
            lset box 1 [lindex $outer 1]
            lset box 3 [lindex $outer 3]
        }
        lassign [tap_shapes $kind $box] tapShapes metal
        lappend shapes {*}$tapShapes
        dict set terminals ${prefix}_$side [list metal1 {*}$metal]
    }
    return [list $shapes $terminals]
}

# narrowest contacted tap
proc hantile::tap_width {} {
    return [expr {[rule Cnt.a] + 2 * [rule Cnt.c]}]
}

# lone tap strip
proc hantile::tap_plan {args} {
    set caller hantile::tap_strip
    set p [params $caller $tap::defaults $args]

    set kind [dict get $p kind]
    if {$kind ni {p n}} {
        return -code error -errorcode [list HANTILE PARAM kind device] \
            "$caller: kind = \"$kind\" must be p (ptap on the substrate or a p-well) or n (ntap in NWell)"
    }
    if {[dict get $p box] eq {}} {
        return -code error -errorcode [list HANTILE PARAM box missing] \
            "$caller: box, the tap's Activ, is required"
    }
    set box [dict get $p box]
    set nm [box_param $caller box $box]
    set least [tap_width]
    if {min([width $nm], [height $nm]) < $least} {
        fail $caller box Cnt.c "= \"$box\" is narrower than [um $least] um, the narrowest Activ that holds a contact"
    }
    if {[width $nm] * [height $nm] < [rule_area Act.d]} {
        fail $caller box Act.d "= \"$box\" holds less than the [rule_um Act.d] um2 Activ area"
    }

    # Magic writes pSD pSD.c1 past a ptap's Activ, and pSD.k counts that
    set implant [grow $nm [rule pSD.c1]]
    if {$kind eq "p" && [width $implant] * [height $implant] < [rule_area pSD.k]} {
        fail $caller box pSD.k "= \"$box\" gives less than the [rule_um pSD.k] um2 pSD area, with pSD [rule_um pSD.c1] um past the Activ"
    }

    lassign [tap_shapes $kind $nm] shapes metal
    set plan [dict create shapes $shapes terminals [dict create tap [list metal1 {*}$metal]] \
        info [dict create kind $kind]]
    dict set plan bbox [plan_bbox $plan]
    return $plan
}

proc hantile::tap_strip {args} {
    return [draw [tap_plan {*}$args]]
}
