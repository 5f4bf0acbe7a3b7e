# Guard rings

namespace eval hantile::guard {
    variable defaults [dict create \
        kind  p    \
        box   {}   \
        space {}   \
        width 0.30 \
    ]
}

proc hantile::guard_ring_plan {args} {
    set caller hantile::guard_ring
    set p [params $caller $guard::defaults $args]

    set kind [dict get $p kind]
    if {$kind ni {p n}} {
        return -code error -errorcode [list HANTILE PARAM kind device] \
            "$caller: kind = \"$kind\" must be p (ptap on the substrate) or n (ntap in NWell)"
    }
    if {[dict get $p box] eq {}} {
        return -code error -errorcode [list HANTILE PARAM box missing] \
            "$caller: box, the area that the ring surrounds, is required"
    }
    set inner [box_param $caller box [dict get $p box]]
    set width [contacted_width $caller width [dict get $p width]]
    # default space keeps NBL.f from an nBuLay inside, or NW.d from N+ inside
    if {[dict get $p space] eq {}} {
        dict set p space [dict get {p 0.50 n 0.55} $kind]
    }
    set space [length $caller space [dict get $p space]]
    if {$kind eq "p" && $space < [rule Act.b]} {
        fail $caller space Act.b "= [dict get $p space] um is below the [rule_um Act.b] um Activ space"
    }
    set edge [rule NW.e]
    if {$kind eq "n" && $space < [rule NW.d] + $edge} {
        fail $caller space NW.d "= [dict get $p space] um leaves the NWell less than [rule_um NW.d] um from N+ inside the ring"
    }

    set outer [grow $inner [expr {$space + $width}]]
    lassign [tap_ring $kind $outer $width {bottom top left right} ring] shapes terminals
    dict set terminals ring [dict get $terminals ring_bottom]
    if {$kind eq "n"} {
        dict for {side box} [frame [grow $outer $edge] [grow $outer [expr {-$width - $edge}]]] {
            lappend shapes [list nwell {*}$box]
        }
    }
    set plan [dict create shapes $shapes terminals $terminals \
        info [dict create kind $kind content $inner outer $outer]]
    dict set plan bbox [plan_bbox $plan]
    return $plan
}

proc hantile::guard_ring {args} {
    return [draw [guard_ring_plan {*}$args]]
}
