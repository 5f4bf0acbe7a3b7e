# Stacked vias between two metal levels

namespace eval hantile::via {
    variable defaults [dict create \
        from metal1 \
        to   metal7 \
        at   {0 0}  \
        cuts {1 1}  \
    ]

    variable metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}

    # least width and area of each landing; TopMetal1 and TopMetal2 have no area rule
    variable landing [dict create \
        metal1 {M1.a  M1.d} \
        metal2 {Mn.a  Mn.d} \
        metal3 {Mn.a  Mn.d} \
        metal4 {Mn.a  Mn.d} \
        metal5 {Mn.a  Mn.d} \
        metal6 {TM1.a {}}   \
        metal7 {TM2.a {}}   \
    ]

    # cut size, space, space in an array over 3 by 3, enclosure below and above
    variable cut [dict create \
        via1 {V1.a  V1.b  V1.b1 V1.c1 Mn.c1} \
        via2 {Vn.a  Vn.b  Vn.b1 Vn.c1 Mn.c1} \
        via3 {Vn.a  Vn.b  Vn.b1 Vn.c1 Mn.c1} \
        via4 {Vn.a  Vn.b  Vn.b1 Vn.c1 Mn.c1} \
        via5 {TV1.a TV1.b TV1.b TV1.c TV1.d} \
        via6 {TV2.a TV2.b TV2.b TV2.c TV2.d} \
    ]

    # The kit's cifoutput writes the cuts of a Magic contact area with
    # squares-grid, inside this border in nm. The area must hold its cuts
    # exactly, or Magic drops a column or shifts the array.
    variable border [dict create via1 5 via2 5 via3 5 via4 5 via5 100 via6 500]
}

# cut space for an array of columns by rows
proc hantile::via_space {type columns rows} {
    lassign [dict get $via::cut $type] size space large
    if {$columns > 3 && $rows > 3} {
        return [rule $large]
    }
    return [rule $space]
}

# The cuts that Magic writes for a contact area of a via_stack plan,
# centred in the area less its border
proc hantile::via_cuts {type box} {
    set size [rule [lindex [dict get $via::cut $type] 0]]
    lassign [grow $box -[dict get $via::border $type]] x1 y1 x2 y2
    set spans [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]

    set space [via_space $type 1 1]
    set counts [lmap span $spans {expr {max(0, 1 + ($span - $size) / ($size + $space))}}]
    set space [via_space $type {*}$counts]
    set counts [lmap span $spans {expr {max(0, 1 + ($span - $size) / ($size + $space))}}]

    lassign $counts columns rows
    set pitch [expr {$size + $space}]
    set left [expr {$x1 + ([lindex $spans 0] - $columns * $pitch + $space) / 2}]
    set bottom [expr {$y1 + ([lindex $spans 1] - $rows * $pitch + $space) / 2}]
    set cuts {}
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set x [expr {$left + $i * $pitch}]
            set y [expr {$bottom + $j * $pitch}]
            lappend cuts [list $x $y [expr {$x + $size}] [expr {$y + $size}]]
        }
    }
    return $cuts
}

proc hantile::via_stack_plan {args} {
    set caller hantile::via_stack
    set p [params $caller $via::defaults $args]

    # parameters
    set metals $via::metals
    set from [dict get $p from]
    set to [dict get $p to]
    set bottom [lsearch -exact [lrange $metals 0 end-1] $from]
    if {$bottom < 0} {
        return -code error -errorcode [list HANTILE PARAM from layer] \
            "$caller: from = \"$from\" must be one of [lrange $metals 0 end-1]"
    }
    set top [lsearch -exact $metals $to]
    if {$top < 1} {
        return -code error -errorcode [list HANTILE PARAM to layer] \
            "$caller: to = \"$to\" must be one of [lrange $metals 1 end]"
    }
    if {$top <= $bottom} {
        return -code error -errorcode [list HANTILE PARAM to order] \
            "$caller: to = $to must lie above from = $from"
    }
    set at [dict get $p at]
    if {[catch {llength $at} length] || $length != 2} {
        fail $caller at syntax "= \"$at\" is not a point {x y}"
    }
    set x [length $caller at [lindex $at 0]]
    set y [length $caller at [lindex $at 1]]
    set cuts [dict get $p cuts]
    if {[catch {llength $cuts} length] || $length != 2
            || [catch {count $caller cuts [lindex $cuts 0]}] || [catch {count $caller cuts [lindex $cuts 1]}]} {
        return -code error -errorcode [list HANTILE PARAM cuts count] \
            "$caller: cuts = \"$cuts\" must be {columns rows}, each a whole number of at least 1"
    }
    lassign $cuts columns rows

    # Cut arrays centred on the point, each metal's half extent from the
    # enclosures. TopVia1 and TopVia2 take one cut, whose landings are
    # already the widest.
    set half [dict create]
    foreach metal [lrange $metals $bottom $top] {
        dict set half $metal {0 0}
    }
    set shapes {}
    for {set level $bottom} {$level < $top} {incr level} {
        set type via[expr {$level + 1}]
        if {$type in {via5 via6}} {
            set across {1 1}
        } else {
            set across [list $columns $rows]
        }
        set space [via_space $type {*}$across]
        set size [rule [lindex [dict get $via::cut $type] 0]]
        lassign [lmap count $across {expr {($count * $size + ($count - 1) * $space) / 2}}] arrayX arrayY

        set border [dict get $via::border $type]
        lappend shapes [list $type [expr {$x - $arrayX - $border}] [expr {$y - $arrayY - $border}] \
            [expr {$x + $arrayX + $border}] [expr {$y + $arrayY + $border}]]

        lassign [lrange [dict get $via::cut $type] 3 4] below above
        foreach metal [lrange $metals $level [expr {$level + 1}]] enclosure [list $below $above] {
            lassign [dict get $half $metal] hx hy
            dict set half $metal [list [expr {max($hx, $arrayX + [rule $enclosure])}] \
                [expr {max($hy, $arrayY + [rule $enclosure])}]]
        }
    }

    # landings grown in 10 nm steps to their width and area
    set terminals [dict create]
    foreach metal [lrange $metals $bottom $top] {
        lassign [dict get $via::landing $metal] widthRule areaRule
        lassign [dict get $half $metal] hx hy
        set hx [expr {max($hx, [rule $widthRule] / 2)}]
        set hy [expr {max($hy, [rule $widthRule] / 2)}]
        if {$areaRule ne {}} {
            while {4 * $hx * $hy < [rule_area $areaRule]} {
                if {$hx <= $hy} {
                    incr hx 5
                } else {
                    incr hy 5
                }
            }
        }
        set box [list [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]]
        lappend shapes [list $metal {*}$box]
        dict set terminals $metal [list $metal {*}$box]
    }

    set plan [dict create shapes $shapes terminals $terminals \
        info [dict create from $from to $to cuts [list $columns $rows]]]
    dict set plan bbox [plan_bbox $plan]
    return $plan
}

proc hantile::via_stack {args} {
    return [draw [via_stack_plan {*}$args]]
}
