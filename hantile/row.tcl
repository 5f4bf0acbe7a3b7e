# MOS row: single-finger devices in series or side by side on one Activ,
# every diffusion contacted and named, each gate with its own pad above.
# TSPC stages are built from rows.

namespace eval hantile::row {
    variable defaults [dict create \
        type   nmos  \
        w      1.0   \
        l      0.13  \
        gates  {g}   \
        nodes  {s d} \
        rail   {}    \
        origin {}    \
    ]
}

proc hantile::mos_row_plan {args} {
    set caller hantile::mos_row
    set p [params $caller $row::defaults $args]

    # parameters
    set type [device_type $caller [dict get $p type]]
    set w [contacted_width $caller w [dict get $p w]]
    set gates [dict get $p gates]
    set nodes [dict get $p nodes]
    if {![llength $gates]} {
        return -code error -errorcode [list HANTILE PARAM gates count] "$caller: gates is empty"
    }
    if {[llength $nodes] != [llength $gates] + 1} {
        return -code error -errorcode [list HANTILE PARAM nodes count] \
            "$caller: nodes = \"$nodes\" must name [expr {[llength $gates] + 1}] diffusions for [llength $gates] gates"
    }
    set lengths [dict get $p l]
    if {[llength $lengths] == 1} {
        set lengths [lrepeat [llength $gates] $lengths]
    }
    if {[llength $lengths] != [llength $gates]} {
        return -code error -errorcode [list HANTILE PARAM l count] \
            "$caller: l = \"[dict get $p l]\" must be one length or one for each gate"
    }
    set ls [lmap value $lengths {gate_length $caller l $value}]
    set rail [dict get $p rail]
    if {$rail ne {} && $rail ni $nodes} {
        return -code error -errorcode [list HANTILE PARAM rail count] \
            "$caller: rail = \"$rail\" is not one of the nodes $nodes"
    }

    # pitches
    set cut [rule Cnt.a]
    set enclosure [rule Cnt.c]
    set toGate [rule Cnt.f]
    set ends [expr {$enclosure + $cut + $toGate}]
    set half 145
    set endcap [rule M1.c1]
    set metalTop [expr {$w - $enclosure + $endcap}]
    set railHigh [expr {$w - $metalTop - [rule M1.b]}]
    set railLow [expr {$railHigh - 260}]
    set padLow [expr {$metalTop + [rule M1.b]}]
    set cutLow [expr {$padLow + $endcap}]
    set cutHigh [expr {$cutLow + $cut}]
    set padHigh [expr {$padLow + 300}]
    set polyHigh [expr {$cutHigh + [rule Cnt.d]}]

    set diffusion [dict get {nmos ndiff pmos pdiff} $type]
    set contact [dict get {nmos ndc pmos pdc} $type]
    set shapes {}
    set terminals [dict create]
    set gateBoxes {}

    # gates, each with its own cut and pads
    set x [expr {$ends}]
    set edges {}
    foreach name $gates l $ls {
        set x1 $x
        set x2 [expr {$x1 + $l}]
        lappend edges [list $x1 $x2]
        if {$l >= $cut + 2 * [rule Cnt.d]} {
            set cx1 [expr {$x1 + [rule Cnt.d]}]
            set cx2 [expr {$x2 - [rule Cnt.d]}]
        } else {
            set cx1 [expr {$x1 + 5 * round(($l - $cut) / 10.0)}]
            set cx2 [expr {$cx1 + $cut}]
        }
        set middle [expr {5 * (($cx1 + $cx2) / 10)}]
        set padHalf [expr {max(150, ($cx2 - $cx1) / 2 + $endcap)}]
        lappend shapes [list poly $x1 [expr {-[rule Gat.c]}] $x2 $polyHigh]
        lappend shapes [list poly [expr {$cx1 - [rule Cnt.d]}] [expr {$cutLow - [rule Cnt.d]}] \
            [expr {$cx2 + [rule Cnt.d]}] $polyHigh]
        lappend shapes [list pc $cx1 $cutLow $cx2 $cutHigh]
        set pad [list [expr {$middle - $padHalf}] $padLow [expr {$middle + $padHalf}] $padHigh]
        lappend shapes [list metal1 {*}$pad]
        if {![dict exists $terminals $name]} {
            dict set terminals $name [list metal1 {*}$pad]
        }
        lappend gateBoxes [list $x1 0 $x2 $w]
        set x [expr {$x2 + 2 * $toGate + $cut}]
    }
    set activeX [expr {[lindex $edges end 1] + $ends}]
    lappend shapes [list $diffusion 0 0 $activeX $w]

    # diffusions
    set rails {}
    foreach name $nodes index [lsearch -all $nodes *] {
        if {$index == 0} {
            set centre [expr {$enclosure + $cut / 2}]
        } else {
            set centre [expr {[lindex $edges $index-1 1] + $toGate + $cut / 2}]
        }
        lappend shapes [list $contact [expr {$centre - $cut / 2}] $enclosure \
            [expr {$centre + $cut / 2}] [expr {$w - $enclosure}]]
        set low [expr {$name eq $rail ? $railLow : $w - $metalTop}]
        set strip [list [expr {$centre - $half}] $low [expr {$centre + $half}] $metalTop]
        lappend shapes [list metal1 {*}$strip]
        if {$name eq $rail} {
            lappend rails $centre
        } elseif {![dict exists $terminals $name]} {
            dict set terminals $name [list metal1 {*}$strip]
        }
        dict set terminals ${name}_$index [list metal1 {*}$strip]
    }
    if {$rail ne {}} {
        set bar [list [expr {[lindex $rails 0] - $half}] $railLow [expr {[lindex $rails end] + $half}] $railHigh]
        lappend shapes [list metal1 {*}$bar]
        dict set terminals $rail [list metal1 {*}$bar]
    }

    if {$type eq "pmos"} {
        set well [grow [list 0 0 $activeX $w] [rule NW.c]]
        lappend shapes [list nwell {*}$well]
        dict set terminals well [list nwell {*}$well]
    }

    set plan [dict create shapes $shapes terminals $terminals \
        info [dict create type $type w [dict get $p w] gates $gateBoxes active [list 0 0 $activeX $w]]]
    dict set plan bbox [plan_bbox $plan]
    if {[dict get $p origin] ne {}} {
        set plan [place $caller $plan [dict get $p origin]]
    }
    return $plan
}

proc hantile::mos_row {args} {
    return [draw [mos_row_plan {*}$args]]
}
