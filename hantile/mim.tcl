# Common-centroid MIM array

namespace eval hantile::mim {
    variable defaults [dict create \
        unit   4.0 \
        rings  1   \
        gap    2.0 \
        strap  1.0 \
    ]
}

proc hantile::mim_array_plan {args} {
    set caller hantile::mim_array
    set p [params $caller $mim::defaults $args]

    # parameters
    set unit [length $caller unit [dict get $p unit]]
    set least [expr {max([rule MIM.a], [rule TM1.a], [rule TV2.a] + 2 * [rule TV2.c])}]
    if {$unit < $least} {
        set rule [expr {$least == [rule MIM.a] ? "MIM.a" : ($least == [rule TM1.a] ? "TM1.a" : "TV2.c")}]
        fail $caller unit $rule "= [dict get $p unit] um is below [um $least] um, the unit that holds a TopMetal1 pad and a TopVia2"
    }
    if {$unit * $unit < [rule_area MIM.f]} {
        fail $caller unit MIM.f "= [dict get $p unit] um gives less than [rule_um MIM.f] um2 of MIM"
    }
    set rings [count $caller rings [dict get $p rings]]
    set gap [length $caller gap [dict get $p gap]]
    if {$gap < [rule TM1.b]} {
        fail $caller gap TM1.b "= [dict get $p gap] um is below the [rule_um TM1.b] um TopMetal1 space between units"
    }
    if {$unit + $gap - [rule TV2.a] - 2 * [rule TV2.c] < [rule TM2.b]} {
        fail $caller gap TM2.b "= [dict get $p gap] um puts the TopMetal2 ends of C1 and C2 closer than [rule_um TM2.b] um"
    }
    set strap [length $caller strap [dict get $p strap]]
    if {$strap < [rule Mn.a] || $strap > $unit} {
        fail $caller strap Mn.a "= [dict get $p strap] um must lie between [rule_um Mn.a] um and the unit"
    }

    # units by kind
    set size [expr {2 * $rings + 3}]
    set middle [expr {$size / 2}]
    set pitch [expr {$unit + $gap}]
    set shapes {}
    set kinds [dict create]
    set units [dict create c1 {} c2 {} dummy {}]
    set enclosure [rule MIM.c]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $size} {incr j} {
            set ring [expr {max(abs($i - $middle), abs($j - $middle))}]
            set kind [expr {$ring == 0 ? "c1" : ($ring <= $rings ? "c2" : "dummy")}]
            dict set kinds $i,$j $kind
            set x [expr {$i * $pitch}]
            set y [expr {$j * $pitch}]
            set box [list $x $y [expr {$x + $unit}] [expr {$y + $unit}]]
            dict lappend units $kind $box
            lappend shapes [list metal5 {*}[grow $box $enclosure]]
            lappend shapes [list mimcap {*}$box] [list mimcc {*}$box] [list metal6 {*}$box]
        }
    }

    # Every unit keeps its own Metal5 plate, strapped to each neighbour, so
    # that each sees the same surroundings. Top plates join only within a net.
    set half [expr {$strap / 2}]
    set link [expr {max([rule TM1.a], 5 * ((($unit * 3) / 4) / 5))}]
    set linkHalf [expr {$link / 2}]
    foreach {di dj} {1 0 0 1} {
        for {set i 0} {$i < $size - $di} {incr i} {
            for {set j 0} {$j < $size - $dj} {incr j} {
                set x [expr {$i * $pitch + $unit / 2}]
                set y [expr {$j * $pitch + $unit / 2}]
                set x2 [expr {($i + $di) * $pitch + $unit / 2}]
                set y2 [expr {($j + $dj) * $pitch + $unit / 2}]
                if {$di} {
                    lappend shapes [list metal5 $x [expr {$y - $half}] $x2 [expr {$y + $half}]]
                } else {
                    lappend shapes [list metal5 [expr {$x - $half}] $y [expr {$x + $half}] $y2]
                }
                if {[dict get $kinds $i,$j] eq [dict get $kinds [expr {$i + $di}],[expr {$j + $dj}]]} {
                    if {$di} {
                        lappend shapes [list metal6 $x [expr {$y - $linkHalf}] $x2 [expr {$y + $linkHalf}]]
                    } else {
                        lappend shapes [list metal6 [expr {$x - $linkHalf}] $y [expr {$x + $linkHalf}] $y2]
                    }
                }
            }
        }
    }

    # C1 up, C2 down
    set via [expr {[rule TV2.a] + 2 * [rule TV2.c]}]
    set viaHalf [expr {$via / 2}]
    set strip [expr {max([rule TM2.a], $via)}]
    set stripHalf [expr {$strip / 2}]
    set cx [expr {$middle * $pitch + $unit / 2}]
    set c1y [expr {$middle * $pitch + $unit / 2}]
    set c2y [expr {($middle - 1) * $pitch + $unit / 2}]
    set top [expr {$size * $pitch - $gap + $enclosure + $via}]
    set bottom [expr {-$enclosure - $via}]
    lappend shapes [list via6 [expr {$cx - $viaHalf}] [expr {$c1y - $viaHalf}] [expr {$cx + $viaHalf}] [expr {$c1y + $viaHalf}]]
    lappend shapes [list via6 [expr {$cx - $viaHalf}] [expr {$c2y - $viaHalf}] [expr {$cx + $viaHalf}] [expr {$c2y + $viaHalf}]]
    set c1Strip [list [expr {$cx - $stripHalf}] [expr {$c1y - $viaHalf}] [expr {$cx + $stripHalf}] $top]
    set c2Strip [list [expr {$cx - $stripHalf}] $bottom [expr {$cx + $stripHalf}] [expr {$c2y + $viaHalf}]]
    lappend shapes [list metal7 {*}$c1Strip] [list metal7 {*}$c2Strip]

    set c1End [list [lindex $c1Strip 0] [expr {$top - $via}] [lindex $c1Strip 2] $top]
    set c2End [list [lindex $c2Strip 0] $bottom [lindex $c2Strip 2] [expr {$bottom + $via}]]
    set corner [list 0 0 $unit $unit]
    set terminals [dict create \
        c1 [list metal7 {*}$c1End] c2 [list metal7 {*}$c2End] \
        bottom [list metal5 {*}[grow $corner $enclosure]] dummy [list metal6 {*}$corner]]
    set c1Units 1
    set c2Units [expr {(2 * $rings + 1) * (2 * $rings + 1) - 1}]
    set plan [dict create shapes $shapes terminals $terminals \
        info [dict create unit [dict get $p unit] size $size c1 $c1Units c2 $c2Units \
              dummies [expr {$size * $size - $c1Units - $c2Units}] ratio $c2Units units $units]]
    dict set plan bbox [plan_bbox $plan]
    return $plan
}

proc hantile::mim_array {args} {
    return [draw [mim_array_plan {*}$args]]
}
