# MOS finger array

namespace eval hantile::mos {
    # w is the width of one finger, so the SPICE instance carries w = nf * w
    # and ng = nf (dummies are not in it)
    variable required {type w}
    variable defaults [dict create \
        l       0.13 \
        nf      1    \
        dummies 0    \
        taps    {}   \
        origin  {}   \
    ]
}

# Contact to gate, on a side where the diffusion is wider than the channel.
# The widened Activ stops Gat.d short of the gate and holds the contact
# Cnt.c inside, which is more than Cnt.f.
proc hantile::contact_to_gate {stepped} {
    if {!$stepped} {
        return [rule Cnt.f]
    }
    return [expr {max([rule Cnt.f], [rule Gat.d] + [rule Cnt.c])}]
}

# Activ under gates of channel widths and diffusions of heights, all from
# y = 0. A diffusion taller than a gate's channel steps down Gat.d from it.
proc hantile::activ_boxes {edges widths heights right} {
    set clear [rule Gat.d]
    set count [llength $edges]
    set runs {}
    for {set k 0} {$k <= $count} {incr k} {
        set height [lindex $heights $k]
        set x1 0
        if {$k > 0} {
            set x1 [expr {[lindex $edges $k-1 1] + ($height > [lindex $widths $k-1] ? $clear : 0)}]
        }
        set x2 $right
        if {$k < $count} {
            set x2 [expr {[lindex $edges $k 0] - ($height > [lindex $widths $k] ? $clear : 0)}]
        }
        lappend runs [list $x1 $x2 $height]
        if {$k < $count} {
            set width [lindex $widths $k]
            set next [expr {[lindex $edges $k 1] + ([lindex $heights $k+1] > $width ? $clear : 0)}]
            lappend runs [list $x2 $next $width]
        }
    }

    # runs of one height joined
    set boxes {}
    foreach run $runs {
        lassign $run x1 x2 height
        if {[llength $boxes] && [lindex $boxes end 3] == $height} {
            lset boxes end 2 $x2
        } else {
            lappend boxes [list $x1 0 $x2 $height]
        }
    }
    return $boxes
}

proc hantile::mos_plan {args} {
    set caller hantile::mos_array
    set p [params $caller $mos::defaults $args $mos::required]

    # parameters
    set type [device_type $caller [dict get $p type]]
    set l [gate_length $caller l [dict get $p l]]
    set w [device_width $caller w [dict get $p w]]
    set height [expr {max($w, [tap_width])}]
    set nf [count $caller nf [dict get $p nf]]
    set dummies [dict get $p dummies]
    if {$dummies ni {0 1}} {
        return -code error -errorcode [list HANTILE PARAM dummies count] \
            "$caller: dummies = \"$dummies\" must be 0 or 1"
    }
    if {$dummies && $nf % 2} {
        return -code error -errorcode [list HANTILE PARAM nf dummies] \
            "$caller: nf = $nf must be even with dummies, so both ends are sources and each dummy is shorted"
    }
    set taps [sides $caller taps [dict get $p taps]]

    # pitches
    set cut [rule Cnt.a]
    set enclosure [rule Cnt.c]
    set toGate [contact_to_gate [expr {$height > $w}]]
    set between [expr {$cut + 2 * $toGate}]
    set ends [expr {$enclosure + $cut + $toGate}]
    set half [expr {[via_landing] / 2}]
    set endcap [rule M1.c1]
    set gates [expr {$nf + 2 * $dummies}]

    # rows above and below the channel
    set metalTop [expr {$height - $enclosure + $endcap}]
    set stripLow [expr {$height - $metalTop}]
    set gateMetalLow [expr {$metalTop + [rule M1.b]}]
    set gateCutLow [expr {$gateMetalLow + $endcap}]
    set gateCutHigh [expr {$gateCutLow + $cut}]
    set gateMetalHigh [expr {$gateCutHigh + $endcap}]
    set gatePolyLow [expr {$gateCutLow - [rule Cnt.d]}]
    set gatePolyHigh [expr {$gateCutHigh + [rule Cnt.d]}]

    # drain strips widened for M1.d
    set drainHalf [expr {max($half, [m1_length [expr {$metalTop - $stripLow}]] / 2)}]
    set pitch [expr {$l + $between}]
    set pitch [gate_step $l $pitch [expr {$drainHalf + $half + [rule M1.b]}]]
    set activeX [expr {2 * $ends + ($gates - 1) * $pitch + $l}]

    # The source bar of a narrow device is dropped, so that a via1 with its
    # Metal2 pad on the bar's middle (the column's VSS tie) keeps Mn.b from
    # the drain bar.
    set middle [expr {5 * round($height / 10.0)}]
    set barHalf 125
    set sourceBar 260
    set sourceHigh [expr {min($stripLow - [rule M1.b], \
        $middle - $barHalf - [rule Mn.b] - $half + $sourceBar / 2)}]
    set sourceLow [expr {$sourceHigh - $sourceBar}]

    set diffusion [dict get {nmos ndiff pmos pdiff} $type]
    set contact [dict get {nmos ndc pmos pdc} $type]
    set edges {}
    for {set k 0} {$k < $gates} {incr k} {
        set x1 [expr {$ends + $k * $pitch}]
        lappend edges [list $x1 [expr {$x1 + $l}]]
    }
    set shapes [lmap box [activ_boxes $edges [lrepeat $gates $w] [lrepeat [expr {$gates + 1}] $height] $activeX] {
        list $diffusion {*}$box
    }]

    # gates
    set gateBoxes {}
    set gateCuts {}
    for {set k 0} {$k < $gates} {incr k} {
        set x1 [expr {$ends + $k * $pitch}]
        set x2 [expr {$x1 + $l}]
        if {$l >= $cut + 2 * [rule Cnt.d]} {
            set cx [list [expr {$x1 + [rule Cnt.d]}] [expr {$x2 - [rule Cnt.d]}]]
        } else {
            # centred on the gate, kept on the 5 nm grid
            set cx1 [expr {$x1 + 5 * round(($l - $cut) / 10.0)}]
            set cx [list $cx1 [expr {$cx1 + $cut}]]
        }
        lassign $cx cx1 cx2
        set dummy [expr {$dummies && ($k == 0 || $k == $gates - 1)}]
        if {$dummy} {
            # dummy gate tied to source
            set padLow [expr {$sourceLow + 40 - [rule Cnt.d]}]
            lappend shapes [list poly $x1 $padLow $x2 [expr {$w + [rule Gat.c]}]]
            lappend shapes [list poly [expr {$cx1 - [rule Cnt.d]}] $padLow \
                [expr {$cx2 + [rule Cnt.d]}] [expr {$sourceLow + 40 + $cut + [rule Cnt.d]}]]
            lappend shapes [list pc $cx1 [expr {$sourceLow + 40}] $cx2 [expr {$sourceLow + 40 + $cut}]]
        } else {
            lappend shapes [list poly $x1 [expr {-[rule Gat.c]}] $x2 $gatePolyHigh]
            lappend gateBoxes [list $x1 0 $x2 $w]
            lappend gateCuts $cx
        }
    }

    # gate bar, long enough for M1.d
    set firstCut [lindex $gateCuts 0 0]
    set lastCut [lindex $gateCuts end 1]
    lappend shapes [list poly [expr {$firstCut - [rule Cnt.d]}] $gatePolyLow \
        [expr {$lastCut + [rule Cnt.d]}] $gatePolyHigh]
    foreach cx $gateCuts {
        lappend shapes [list pc [lindex $cx 0] $gateCutLow [lindex $cx 1] $gateCutHigh]
    }
    set gateMetal [list [expr {$firstCut - $endcap}] $gateMetalLow [expr {$lastCut + $endcap}] $gateMetalHigh]
    set short [expr {[m1_length [height $gateMetal]] - [width $gateMetal]}]
    if {$short > 0} {
        set grow [expr {5 * (($short + 9) / 10)}]
        lset gateMetal 0 [expr {[lindex $gateMetal 0] - $grow}]
        lset gateMetal 2 [expr {[lindex $gateMetal 2] + $grow}]
    }
    lappend shapes [list metal1 {*}$gateMetal]

    # source and drain columns
    set via [via_size]
    set sources {}
    for {set j 0} {$j <= $gates} {incr j} {
        if {$j == 0} {
            set centre [expr {$enclosure + $cut / 2}]
        } else {
            set centre [expr {$ends + ($j - 1) * $pitch + $l + ($pitch - $l) / 2}]
        }
        lappend shapes [list $contact [expr {$centre - $cut / 2}] $enclosure \
            [expr {$centre + $cut / 2}] [expr {$height - $enclosure}]]
        set role [expr {($j - $dummies) % 2 ? "drain" : "source"}]
        if {$j < $dummies || $j > $gates - $dummies} {
            set role source
        }
        if {$role eq "source"} {
            lappend shapes [list metal1 [expr {$centre - $half}] $sourceLow [expr {$centre + $half}] $metalTop]
            lappend sources $centre
        } else {
            lappend shapes [list metal1 [expr {$centre - $drainHalf}] $stripLow [expr {$centre + $drainHalf}] $metalTop]
            lappend shapes [list via1 [expr {$centre - $via / 2}] [expr {$middle - $via / 2}] \
                [expr {$centre + $via / 2}] [expr {$middle + $via / 2}]]
        }
    }
    set sourceMetal [list [expr {[lindex $sources 0] - $half}] $sourceLow [expr {[lindex $sources end] + $half}] $sourceHigh]
    lappend shapes [list metal1 {*}$sourceMetal]
    set firstColumn [expr {$enclosure + $cut / 2 - $half}]
    set drainMetal [list $firstColumn [expr {$middle - $barHalf}] [expr {$activeX - $firstColumn}] [expr {$middle + $barHalf}]]
    lappend shapes [list metal2 {*}$drainMetal]

    # body taps
    set terminals [dict create gate [list metal1 {*}$gateMetal] \
        source [list metal1 {*}$sourceMetal] drain [list metal2 {*}$drainMetal]]
    set kind [dict get {nmos p pmos n} $type]
    set tap [tap_width]
    set inset [expr {$enclosure - $endcap}]
    set low [expr {$sourceLow - [rule M1.b] - $tap + $inset}]
    set high [expr {$gateMetalHigh + [rule M1.b] + $tap - $inset}]
    set yLow [expr {"bottom" in $taps ? $low : $sourceLow}]
    set yHigh [expr {"top" in $taps ? $high : $gatePolyHigh}]
    set side [expr {$tap + [rule Act.b] + 40}]
    set xLow [expr {"left" in $taps ? -$side : 0}]
    set xHigh [expr {"right" in $taps ? $activeX + $side : $activeX}]
    set strips [dict create \
        bottom [list $xLow $low $xHigh [expr {$low + $tap}]] \
        top    [list $xLow [expr {$high - $tap}] $xHigh $high] \
        left   [list -$side $yLow [expr {-$side + $tap}] $yHigh] \
        right  [list [expr {$activeX + $side - $tap}] $yLow [expr {$activeX + $side}] $yHigh]]
    set first 1
    foreach name $taps {
        lassign [tap_shapes $kind [dict get $strips $name]] tapShapes metal
        lappend shapes {*}$tapShapes
        dict set terminals body_$name [list metal1 {*}$metal]
        if {$first} {
            dict set terminals body [list metal1 {*}$metal]
            set first 0
        }
    }

    # PMOS NWell
    if {$type eq "pmos"} {
        set active {}
        foreach shape $shapes {
            if {[lindex $shape 0] in {pdiff nsd}} {
                lappend active [lrange $shape 1 4]
            }
        }
        set shapes [linsert $shapes 0 [list nwell {*}[grow [union $active] [rule NW.c]]]]
        dict set terminals well [list nwell {*}[lrange [lindex $shapes 0] 1 4]]
    }

    set plan [dict create shapes $shapes terminals $terminals \
        info [dict create type $type w [dict get $p w] l [dict get $p l] nf $nf \
              dummies $dummies gates $gateBoxes active [list 0 0 $activeX $height]]]
    dict set plan bbox [plan_bbox $plan]
    if {[dict get $p origin] ne {}} {
        set plan [place $caller $plan [dict get $p origin]]
    }
    return $plan
}

proc hantile::mos_array {args} {
    return [draw [mos_plan {*}$args]]
}
