# Isolated NMOS well

namespace eval hantile::isowell {
    variable defaults [dict create \
        box        {}   \
        clearance  0.25 \
        space      0.40 \
        ring       0.90 \
        ring_taps  {bottom top left right} \
        ptap_sides {bottom top left right} \
        extend     {}   \
    ]
}

proc hantile::iso_well_plan {args} {
    set caller hantile::iso_well
    set p [params $caller $isowell::defaults $args]

    # parameters
    if {[dict get $p box] eq {}} {
        return -code error -errorcode [list HANTILE PARAM box missing] \
            "$caller: box, the area that the p-well holds, is required"
    }
    set content [box_param $caller box [dict get $p box]]
    set clearance [length $caller clearance [dict get $p clearance]]
    if {$clearance < [rule Act.b]} {
        fail $caller clearance Act.b "= [dict get $p clearance] um is below the [rule_um Act.b] um Activ space"
    }
    set space [length $caller space [dict get $p space]]
    if {$space < [rule nmosi.c]} {
        fail $caller space nmosi.c "= [dict get $p space] um is below the [rule_um nmosi.c] um NWell space to Iso-PWell-Activ"
    }
    set ring [length $caller ring [dict get $p ring]]
    if {$ring < [rule nmosi.d]} {
        fail $caller ring nmosi.d "= [dict get $p ring] um is below the [rule_um nmosi.d] um NWell-nBuLay ring"
    }
    set tap [tap_width]
    if {$ring < $tap + 2 * [rule NW.e]} {
        fail $caller ring NW.e "= [dict get $p ring] um cannot enclose its [um $tap] um ntap by [rule_um NW.e] um on both sides"
    }
    if {$space + $ring < [rule nmosi.b]} {
        fail $caller ring nmosi.b "= [dict get $p ring] um with space [dict get $p space] um leaves less than [rule_um nmosi.b] um of nBuLay around the p-well's Activ"
    }
    set ringTaps [sides $caller ring_taps [dict get $p ring_taps]]
    if {![llength $ringTaps]} {
        return -code error -errorcode [list HANTILE PARAM ring_taps sides] \
            "$caller: ring_taps is empty, so the ring would have no tie"
    }

    set ptapSides [sides $caller ptap_sides [dict get $p ptap_sides]]
    if {"bottom" ni $ptapSides} {
        return -code error -errorcode [list HANTILE PARAM ptap_sides sides] \
            "$caller: ptap_sides = \"$ptapSides\" must hold bottom, where the body terminal is"
    }

    # boxes from the inside out
    set tapOuter [grow $content [expr {$clearance + $tap}]]
    set hole {}
    foreach side {left bottom right top} index {0 1 2 3} sign {-1 -1 1 1} {
        set margin [expr {$side in $ptapSides ? $clearance + $tap + $space : $space}]
        lappend hole [expr {[lindex $content $index] + $sign * $margin}]
    }
    set outer [grow $hole $ring]

    set extend {}
    foreach box [dict get $p extend] {
        set nm [box_param $caller extend $box]
        if {[width $nm] < [rule NBL.a] || [height $nm] < [rule NBL.a]} {
            fail $caller extend NBL.a "box \"$box\" is narrower than the [rule_um NBL.a] um nBuLay width"
        }
        # Magic reads P+ in a narrower NWell and nBuLay as a lateral pnp
        if {[width $nm] <= [rule pnp.band] || [height $nm] <= [rule pnp.band]} {
            fail $caller extend pnp.band "box \"$box\" is not wider than [rule_um pnp.band] um, so its P+ over NWell and nBuLay extracts as pnpMPA"
        }
        lassign $nm x1 y1 x2 y2
        lassign $outer ox1 oy1 ox2 oy2
        if {$x2 < $ox1 || $x1 > $ox2 || $y2 < $oy1 || $y1 > $oy2} {
            fail $caller extend NW.a "box \"$box\" does not touch the ring's NWell"
        }
        lappend extend $nm
    }

    # wells, nBuLay under all NWell
    set shapes [list [list dnwell {*}$outer]]
    foreach box $extend {
        lappend shapes [list dnwell {*}$box] [list nwell {*}$box]
    }
    dict for {side box} [frame $outer $hole] {
        lappend shapes [list nwell {*}$box]
    }
    lappend shapes [list pwell {*}$hole]

    # ptap ring on the body net. A side strip stops at the content where the
    # next side has no ptaps, to stay nmosi.c from the NWell.
    set trimmed $tapOuter
    foreach side {left right top} index {0 2 3} {
        if {$side ni $ptapSides} {
            lset trimmed $index [lindex $content $index]
        }
    }
    lassign [tap_ring p $trimmed $tap $ptapSides body] tapShapes terminals
    lappend shapes {*}$tapShapes
    dict set terminals body [dict get $terminals body_bottom]

    set inset [expr {5 * (($ring - $tap) / 10)}]
    lassign [tap_ring n [grow $outer -$inset] $tap $ringTaps ring] tapShapes ringTerminals
    lappend shapes {*}$tapShapes
    set terminals [dict merge $terminals $ringTerminals]
    dict set terminals ring [dict get $terminals ring_[lindex $ringTaps 0]]
    dict set terminals well [list pwell {*}$hole]

    set plan [dict create shapes $shapes terminals $terminals \
        info [dict create hole $hole outer $outer ring $ring content $content]]
    dict set plan bbox [plan_bbox $plan]
    return $plan
}

proc hantile::iso_well {args} {
    return [draw [iso_well_plan {*}$args]]
}
