# MOS row of single-finger devices on one Activ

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
    set half [expr {[via_landing] / 2}]
    set endcap [rule M1.c1]
    set metalTop [expr {$w - $enclosure + $endcap}]
    set stripLow [expr {$w - $metalTop}]
    set railHigh [expr {$stripLow - [rule M1.b]}]
    set railLow [expr {$railHigh - 260}]
    set side [expr {max([m1_square], $cut + 2 * $endcap)}]
    set padLow [expr {$metalTop + [rule M1.b]}]
    set cutLow [expr {$padLow + $endcap}]
    set cutHigh [expr {$cutLow + $cut}]
    set padHigh [expr {$padLow + $side}]
    set polyHigh [expr {$cutHigh + [rule Cnt.d]}]

    # strips off the rail widened for M1.d
    set narrow [expr {max($half, [m1_length [expr {$metalTop - $stripLow}]] / 2)}]
    set halves [lmap name $nodes {expr {$name eq $rail ? $half : $narrow}}]
    set centres [list [expr {$enclosure + $cut / 2}]]
    set edges {}
    foreach l $ls left [lrange $halves 0 end-1] right [lrange $halves 1 end] {
        set step [expr {$l + 2 * $toGate + $cut}]
        set step [gate_step $l $step [expr {$left + $right + [rule M1.b]}]]
        set x1 [expr {[lindex $centres end] + ($step - $l) / 2}]
        lappend edges [list $x1 [expr {$x1 + $l}]]
        lappend centres [expr {[lindex $centres end] + $step}]
    }
    set activeX [expr {[lindex $centres end] + $cut / 2 + $enclosure}]

    set diffusion [dict get {nmos ndiff pmos pdiff} $type]
    set contact [dict get {nmos ndc pmos pdc} $type]
    set shapes [list [list $diffusion 0 0 $activeX $w]]
    set terminals [dict create]
    set gateBoxes {}

    # gates, each with its own cut and pad
    foreach name $gates edge $edges {
        lassign $edge x1 x2
        set l [expr {$x2 - $x1}]
        if {$l >= $cut + 2 * [rule Cnt.d]} {
            set cx1 [expr {$x1 + [rule Cnt.d]}]
            set cx2 [expr {$x2 - [rule Cnt.d]}]
        } else {
            set cx1 [expr {$x1 + 5 * round(($l - $cut) / 10.0)}]
            set cx2 [expr {$cx1 + $cut}]
        }
        set middle [expr {5 * (($cx1 + $cx2) / 10)}]
        lappend shapes [list poly $x1 [expr {-[rule Gat.c]}] $x2 $polyHigh]
        lappend shapes [list poly [expr {$cx1 - [rule Cnt.d]}] [expr {$cutLow - [rule Cnt.d]}] \
            [expr {$cx2 + [rule Cnt.d]}] $polyHigh]
        lappend shapes [list pc $cx1 $cutLow $cx2 $cutHigh]
        set pad [list [expr {$middle - $side / 2}] $padLow [expr {$middle + $side / 2}] $padHigh]
        lappend shapes [list metal1 {*}$pad]
        if {![dict exists $terminals $name]} {
            dict set terminals $name [list metal1 {*}$pad]
        }
        lappend gateBoxes [list $x1 0 $x2 $w]
    }

    # diffusions
    set rails {}
    foreach name $nodes centre $centres halfWidth $halves index [lsearch -all $nodes *] {
        lappend shapes [list $contact [expr {$centre - $cut / 2}] $enclosure \
            [expr {$centre + $cut / 2}] [expr {$w - $enclosure}]]
        set low [expr {$name eq $rail ? $railLow : $stripLow}]
        set strip [list [expr {$centre - $halfWidth}] $low [expr {$centre + $halfWidth}] $metalTop]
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

    # PMOS NWell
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
