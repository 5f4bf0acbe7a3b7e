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
    set widths [dict get $p w]
    if {![string is list $widths]} {
        fail $caller w syntax "= \"$widths\" is not a width or a list of widths"
    }
    if {[llength $widths] <= 1} {
        set widths [lrepeat [llength $gates] [lindex $widths 0]]
    }
    if {[llength $widths] != [llength $gates]} {
        return -code error -errorcode [list HANTILE PARAM w count] \
            "$caller: w = \"[dict get $p w]\" must be one width or one for each gate"
    }
    set ws [lmap value $widths {device_width $caller w $value}]
    set rail [dict get $p rail]
    if {$rail ne {} && $rail ni $nodes} {
        return -code error -errorcode [list HANTILE PARAM rail count] \
            "$caller: rail = \"$rail\" is not one of the nodes $nodes"
    }

    # pitches
    set cut [rule Cnt.a]
    set enclosure [rule Cnt.c]
    set half [expr {[via_landing] / 2}]
    set endcap [rule M1.c1]

    # a diffusion as tall as its wider gate, and at least contacted
    set heights {}
    foreach left [concat 0 $ws] right [concat $ws 0] {
        lappend heights [expr {max($left, $right, [tap_width])}]
    }
    set height [tcl::mathfunc::max {*}$heights]
    set metalTop [expr {$height - $enclosure + $endcap}]
    set stripLow [expr {$enclosure - $endcap}]
    set railHigh [expr {$stripLow - [rule M1.b]}]
    set railLow [expr {$railHigh - 260}]
    set side [expr {max([m1_square], $cut + 2 * $endcap)}]
    set padLow [expr {$metalTop + [rule M1.b]}]
    set cutLow [expr {$padLow + $endcap}]
    set cutHigh [expr {$cutLow + $cut}]
    set padHigh [expr {$padLow + $side}]
    set polyHigh [expr {$cutHigh + [rule Cnt.d]}]

    # strips off the rail widened for M1.d
    set halves {}
    set tops {}
    foreach name $nodes nodeHeight $heights {
        set top [expr {$nodeHeight - $enclosure + $endcap}]
        lappend tops $top
        lappend halves [expr {$name eq $rail ? $half : max($half, [m1_length [expr {$top - $stripLow}]] / 2)}]
    }
    set centres [list [expr {$enclosure + $cut / 2}]]
    set edges {}
    foreach l $ls w $ws left [lrange $halves 0 end-1] right [lrange $halves 1 end] \
            leftHeight [lrange $heights 0 end-1] rightHeight [lrange $heights 1 end] {
        set leftGap [contact_to_gate [expr {$leftHeight > $w}]]
        set least [expr {$l + $leftGap + [contact_to_gate [expr {$rightHeight > $w}]] + $cut}]
        set step [gate_step $l $least [expr {$left + $right + [rule M1.b]}]]
        set x1 [expr {[lindex $centres end] + $cut / 2 + $leftGap + ($step - $least) / 2}]
        lappend edges [list $x1 [expr {$x1 + $l}]]
        lappend centres [expr {[lindex $centres end] + $step}]
    }
    set activeX [expr {[lindex $centres end] + $cut / 2 + $enclosure}]

    set diffusion [dict get {nmos ndiff pmos pdiff} $type]
    set contact [dict get {nmos ndc pmos pdc} $type]
    set shapes [lmap box [activ_boxes $edges $ws $heights $activeX] {list $diffusion {*}$box}]
    set terminals [dict create]
    set gateBoxes {}

    # gates, each with its own cut and pad
    foreach name $gates edge $edges w $ws {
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
    foreach name $nodes centre $centres halfWidth $halves top $tops index [lsearch -all $nodes *] {
        lappend shapes [list $contact [expr {$centre - $cut / 2}] $enclosure \
            [expr {$centre + $cut / 2}] [expr {$top - $endcap}]]
        set low [expr {$name eq $rail ? $railLow : $stripLow}]
        set strip [list [expr {$centre - $halfWidth}] $low [expr {$centre + $halfWidth}] $top]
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
        set well [grow [list 0 0 $activeX $height] [rule NW.c]]
        lappend shapes [list nwell {*}$well]
        dict set terminals well [list nwell {*}$well]
    }

    set plan [dict create shapes $shapes terminals $terminals \
        info [dict create type $type w [dict get $p w] gates $gateBoxes active [list 0 0 $activeX $height]]]
    dict set plan bbox [plan_bbox $plan]
    if {[dict get $p origin] ne {}} {
        set plan [place $caller $plan [dict get $p origin]]
    }
    return $plan
}

proc hantile::mos_row {args} {
    return [draw [mos_row_plan {*}$args]]
}
