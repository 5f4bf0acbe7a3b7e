# Filter switches

namespace eval hantile::switch {
    variable defaults [dict create \
        kind n   \
        wn   1.0 \
        wp   1.0 \
        l    0.13 \
        nfn  1   \
        nfp  1   \
    ]
}

proc hantile::switch_plan {args} {
    set caller hantile::switch
    set p [params $caller $switch::defaults $args]
    set kind [dict get $p kind]
    if {$kind ni {n tg}} {
        return -code error -errorcode [list HANTILE PARAM kind device] \
            "$caller: kind = \"$kind\" must be n (NMOS switch) or tg (transmission gate)"
    }
    set n [as_caller $caller {w wn nf nfn} {
        mos_plan type nmos w [dict get $p wn] l [dict get $p l] nf [dict get $p nfn] taps bottom
    }]
    if {$kind eq "n"} {
        set terminals [dict create a [dict get $n terminals source] b [dict get $n terminals drain] \
            gate [dict get $n terminals gate] nbody [dict get $n terminals body]]
        set plan [dict create shapes [dict get $n shapes] terminals $terminals \
            info [dict create kind n parameters $p]]
        dict set plan bbox [plan_bbox $plan]
        return $plan
    }

    set pmos [as_caller $caller {w wp nf nfp} {
        mos_plan type pmos w [dict get $p wp] l [dict get $p l] nf [dict get $p nfp] taps bottom
    }]
    set pmos [stack $n $pmos 0]

    # source stubs joined on Metal2
    set stubLeft -600
    set shapes {}
    set ends {}
    foreach part [list $n $pmos] {
        lassign [dict get $part terminals source] - x1 y1 x2 y2
        lappend shapes [list metal1 $stubLeft $y1 $x1 $y2]
        lappend ends [list -400 [expr {5 * (($y1 + $y2) / 10)}]]
    }
    lappend shapes {*}[m2_link $ends]
    set half [expr {[via_landing] / 2}]
    set sourceLink [list [expr {-400 - $half}] [lindex $ends 0 1] [expr {-400 + $half}] [lindex $ends 1 1]]

    # drain link at the right end
    lassign [dict get $n terminals drain] - - dy1 nx2
    lassign [dict get $pmos terminals drain] - - - px2 dy2
    set x2 [expr {min($nx2, $px2)}]
    set drainLink [list [expr {$x2 - 250}] $dy1 $x2 $dy2]
    lappend shapes [list metal2 {*}$drainLink]

    set plan [merge n_ $n p_ $pmos]
    dict lappend plan shapes {*}$shapes
    dict set plan terminals [dict create \
        a [list metal2 {*}$sourceLink] b [list metal2 {*}$drainLink] \
        gate [dict get $n terminals gate] gate_b [dict get $pmos terminals gate] \
        nbody [dict get $n terminals body] pbody [dict get $pmos terminals body]]
    dict set plan info [dict create kind tg parameters $p]
    dict set plan bbox [plan_bbox $plan]
    return $plan
}

proc hantile::switch {args} {
    return [draw [switch_plan {*}$args]]
}
