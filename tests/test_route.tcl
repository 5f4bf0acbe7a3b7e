# Plans of hantile::route_plan, under plain tclsh

source [file join [file dirname [file normalize [info script]]] plans.tcl]

# the space between two boxes that do not meet, corner to corner where
# they share no side
proc between {a b} {
    set box {}
    foreach low {0 1} high {2 3} {
        set lower [expr {max([lindex $a $low], [lindex $b $low])}]
        set upper [expr {min([lindex $a $high], [lindex $b $high])}]
        lappend box [expr {min($lower, $upper)}] [expr {max($lower, $upper)}]
    }
    lassign $box x1 x2 y1 y2
    return [list $x1 $y1 $x2 $y2]
}

set spaces {metal1 180 metal2 210 metal3 210}

# Cut space of each via kind. A via area holds its cut 5 nm inside, so
# two areas may come 10 nm closer than their cuts.
set cutSpaces {via1 220 via2 220}

# Faults of one route, from the plan before it and after it: the ends not
# joined, shapes of other nets joined to it, new shapes closer than their
# metal's space to another net, notches of its own metal narrower than
# that space, vias closer than their cut space, and drops off their own
# end's net
proc route_faults {before after net} {
    global spaces
    set old [dict get $before shapes]
    set all [dict get $after shapes]
    set added [lrange $all [llength $old] end]
    set first [llength $old]
    set info [dict get $after info routes $net]
    set layer [dict get $info layer]
    set ends [dict get $info ends]
    set faults {}

    # joined and nothing else
    set nets [nets $all]
    set mine [lsort -unique [lmap net [lrange $nets $first end] {expr {$net < 0 ? [continue] : $net}}]]
    if {[llength $mine] != 1} {
        return [list split $mine]
    }
    foreach end $ends {
        if {[net_of $all $nets [dict get $before terminals $end]] != $mine} {
            lappend faults [list open $end]
        }
    }
    set oldNets [nets $old]
    set endNets [lmap end $ends {net_of $old $oldNets [dict get $before terminals $end]}]
    foreach shape $old was $oldNets now [lrange $nets 0 [expr {$first - 1}]] {
        if {$was >= 0 && $was ni $endNets && $now == $mine} {
            lappend faults [list short $shape]
        }
    }

    # spaces
    foreach shape $added index [lsearch -all $added *] {
        set box [lrange $shape 1 4]
        set layers [common [conductors_of [lindex $shape 0]] {metal1 metal2 metal3}]
        foreach other $all net $nets otherIndex [lsearch -all $all *] {
            if {$otherIndex == $first + $index} {
                continue
            }
            set shared [common $layers [conductors_of [lindex $other 0]]]
            if {![llength $shared]} {
                continue
            }
            set otherBox [lrange $other 1 4]
            set distance [gap $box $otherBox]
            set space [tcl::mathfunc::max {*}[lmap layer $shared {dict get $spaces $layer}]]
            if {$net != $mine && $distance < $space} {
                lappend faults [list space $shape $other]
            } elseif {$net == $mine && $distance < $space && [lindex $shape 0] in {metal1 metal2 metal3}
                    && [lindex $other 0] eq [lindex $shape 0] && ![touching $box $otherBox]} {
                set metal [lindex $shape 0]
                set filling [lmap any $all anyNet $nets {
                    expr {$anyNet == $mine && $metal in [conductors_of [lindex $any 0]] ? [lrange $any 1 4] : [continue]}
                }]
                if {![covered [between $box $otherBox] $filling]} {
                    lappend faults [list notch $shape $other]
                }
            }
        }
    }

    # cuts of one kind
    global cutSpaces
    foreach shape $added {
        set type [lindex $shape 0]
        if {![dict exists $cutSpaces $type]} {
            continue
        }
        set box [lrange $shape 1 4]
        foreach other $all {
            set otherBox [lrange $other 1 4]
            if {[lindex $other 0] eq $type && $otherBox ne $box && [gap $box $otherBox] + 10 < [dict get $cutSpaces $type]} {
                lappend faults [list cut $shape $other]
            }
        }
    }

    # drops on their end's net, the route above them left out
    set levels {metal1 metal2 metal3}
    set under [lrange $levels 0 [expr {[lsearch $levels $layer] - 1}]]
    set lower $old
    foreach shape $added {
        set layers [conductors_of [lindex $shape 0]]
        if {[llength $layers] && [llength [common $layers $under]] == [llength [common $layers {metal1 metal2 metal3}]]} {
            lappend lower $shape
        }
    }
    set lowerNets [nets $lower]
    foreach end $ends drop [dict get $info drops] {
        lassign $drop x y
        set want [net_of $lower $lowerNets [dict get $before terminals $end]]
        set found 0
        foreach shape $lower net $lowerNets {
            if {$net == $want && [llength [common [conductors_of [lindex $shape 0]] $under]]
                    && [inside [list $x $y $x $y] [lrange $shape 1 4]]} {
                set found 1
                break
            }
        }
        if {!$found} {
            lappend faults [list drop $end $drop]
        }
    }
    return $faults
}

# a plan by hand, in nm
proc hand {shapes terminals} {
    set plan [dict create shapes $shapes terminals $terminals info {}]
    dict set plan bbox [hantile::union [lmap shape $shapes {lrange $shape 1 4}]]
    return $plan
}

# route and its faults, or the error rule
proc routed {plan net args} {
    if {[catch {hantile::route_plan $plan net $net {*}$args} after options]} {
        set code [dict get $options -errorcode]
        return [list error [lrange $code 2 3]]
    }
    dict set after info routes $net ends [dict get $args ends]
    return [route_faults $plan $after $net]
}

proc added {plan args} {
    set after [hantile::route_plan $plan {*}$args]
    lrange [dict get $after shapes] [llength [dict get $plan shapes]] end
}

# two Metal2 ends of net A, and another net's Metal3 above them
set a {metal2 0 0 300 1000}
set b {metal2 3000 0 3300 1000}
set other {metal3 1000 2000 2000 2500}
set base [hand [list $a $b $other] [dict create a $a b $b]]

# limits
set above [hand [list $a {metal3 3000 0 3300 1000}] [dict create a $a c {metal3 3000 0 3300 1000}]]
set well [hand [list $a {pwell 3000 0 3300 1000}] [dict create a $a w {pwell 3000 0 3300 1000}]]
foreach {name plan arguments rule} [list \
    net-missing    $base  {ends {a b} track 1.0}                  {net missing} \
    net-empty      $base  {net {} ends {a b} track 1.0}           {net missing} \
    ends-none      $base  {net A track 1.0}                       {ends count} \
    ends-one       $base  {net A ends a track 1.0}                {ends count} \
    ends-same      $base  {net A ends {a a} track 1.0}            {ends count} \
    ends-unknown   $base  {net A ends {a z} track 1.0}            {ends terminal} \
    ends-above     $above {net A ends {a c} layer metal2 track 1.0} {ends layer} \
    ends-well      $well  {net A ends {a w} track 1.0}            {ends layer} \
    layer-metal4   $base  {net A ends {a b} layer metal4 track 1.0} {layer route} \
    layer-metal1   $base  {net A ends {a b} layer metal1 track 1.0} {layer route} \
    layer-empty    $base  {net A ends {a b} layer {} track 1.0}   {layer route} \
    track-missing  $base  {net A ends {a b}}                      {track missing} \
    track-garbled  $base  {net A ends {a b} track x}              {track number} \
    track-off-grid $base  {net A ends {a b} track 1.6925}         {track grid} \
    reach-garbled  $base  {net A ends {a b} track 1.0 reach x}    {reach number} \
    reach-negative $base  {net A ends {a b} track 1.0 reach -0.01} {reach range} \
    unknown        $base  {net A ends {a b} track 1.0 width 0.3}  {width unknown} \
    odd            $base  {net A ends {a b} track}                {arguments syntax} \
] {
    test route-limit-$name "$arguments stops with its rule" -body {
        error_rule [list hantile::route_plan $plan {*}$arguments]
    } -result $rule
}

test route-limit-ends-above-own "a Metal3 end is taken on a Metal3 route" -body {
    error_rule [list hantile::route_plan $above net A ends {a c} track 1.0]
} -result {no error}

test route-limit-ends-brace "an unbalanced ends list stops with an error on ends" -body {
    lindex [error_rule [list hantile::route_plan $base net A ends "\{a b" track 1.0]] 0
} -result ends

test route-limit-plan "a plan that is not a plan fails" -body {
    catch {hantile::route_plan "not a plan" net A ends {a b} track 1.0}
} -result 1

# Track limits: the trunk is Mn.a wide, so its edge is 100 nm from the
# track, and 0.21 um from the other net's shape at 1.69 um
foreach ends {{a b} {b a}} {
    test route-track-above-least-[join $ends -] "a trunk Mn.b below another net's Metal3 is taken, ends $ends" -body {
        routed $base A ends $ends track 1.69
    } -result {}

    test route-track-above-near-[join $ends -] "a trunk 0.205 um below another net's Metal3 is refused, ends $ends" -body {
        routed $base A ends $ends track 1.695
    } -result {error {track clash}}

    set under [hand [list $a $b {metal3 1000 -1500 2000 -1000}] [dict create a $a b $b]]
    test route-track-below-least-[join $ends -] "a trunk Mn.b above another net's Metal3 is taken, ends $ends" -body {
        routed $under A ends $ends track -0.69
    } -result {}

    test route-track-below-near-[join $ends -] "a trunk 0.205 um above another net's Metal3 is refused, ends $ends" -body {
        routed $under A ends $ends track -0.695
    } -result {error {track clash}}

    # the same on Metal2 from Metal1 ends
    set low [hand {{metal1 0 0 300 1000} {metal1 3000 0 3300 1000} {metal2 1000 2000 2000 2500}} \
        {a {metal1 0 0 300 1000} b {metal1 3000 0 3300 1000}}]
    test route-metal2-least-[join $ends -] "a Metal2 trunk Mn.b from another net's Metal2 is taken, ends $ends" -body {
        routed $low A ends $ends layer metal2 track 1.69
    } -result {}

    test route-metal2-near-[join $ends -] "a Metal2 trunk 0.205 um from another net's Metal2 is refused, ends $ends" -body {
        routed $low A ends $ends layer metal2 track 1.695
    } -result {error {track clash}}
}

# Nothing else near, so every track above the ends must be taken, also
# those where the branch is short
test route-track-free "two lone ends are joined on every track from 1.0 to 1.6 um" -body {
    set plan [hand [list $a $b] [dict create a $a b $b]]
    set refused {}
    for {set track 1000} {$track <= 1600} {incr track 50} {
        set result [routed $plan A ends {a b} track [hantile::um $track]]
        if {$result ne {}} {
            lappend refused [hantile::um $track] $result
        }
    }
    set refused
} -result {}

test route-track-message "the refusal names the net" -body {
    string match "*net clkb *" [error_message {hantile::route_plan $base net clkb ends {a b} track 1.695}]
} -result 1

test route-order "the route does not depend on the order of its ends" -body {
    expr {[lsort [added $base net A ends {a b} track 1.69]] eq [lsort [added $base net A ends {b a} track 1.69]]}
} -result 1

# A Metal1 end under another net's Metal2 is reached by a stub that ends
# over the other end. Its drop beside that end's drop on the track would
# merge the two via2 areas, and Magic then writes no cut, so one moves.
test route-close-drops "drops that meet over one end keep the via space" -body {
    set near {metal2 0 0 250 2000}
    set far {metal1 600 0 860 2000}
    set plan [hand [list $near $far {metal2 540 0 2200 2000}] [dict create near $near far $far]]
    set after [hantile::route_plan $plan net A ends {near far} track 1.0]
    set cuts [lsearch -all -inline -index 0 [dict get $after shapes] via2]
    list [llength $cuts] [expr {[gap [lrange [lindex $cuts 0] 1 4] [lrange [lindex $cuts 1] 1 4]] >= 220}] \
        [routed $plan A ends {near far} track 1.0]
} -result {2 1 {}}

# three ends, the middle one given first or last
set c {metal2 1500 0 1800 600}
set triple [hand [list $a $b $c] [dict create a $a b $b c $c]]
set tripleShapes [lsort [added $triple net A ends {a b c} track 1.2]]
foreach ends {{a c b} {c b a} {b c a} {c a b}} {
    test route-three-[join $ends -] "three ends in the order $ends give one route" -body {
        expr {[lsort [added $triple net A ends $ends track 1.2]] eq $tripleShapes}
    } -result 1
}

test route-three-faults "three ends joined with every space kept" -body {
    routed $triple A ends {c a b} track 1.2
} -result {}

test route-three-trunk "the trunk runs from the leftmost drop to the rightmost" -body {
    set after [hantile::route_plan $triple net A ends {c b a} track 1.2]
    set xs [lmap drop [dict get $after info routes A drops] {lindex $drop 0}]
    set trunk [lsearch -inline -index 2 [lsearch -all -inline -index 0 [dict get $after shapes] metal3] 1100]
    list [lindex $trunk 1] [lindex $trunk 3] [expr {[tcl::mathfunc::min {*}$xs] - 100}] [expr {[tcl::mathfunc::max {*}$xs] + 100}]
} -result {50 3250 50 3250}

# Another net's Metal2 beside the top of end a. The landing there reaches
# x = 0.34 um, so the other net at 0.55 um keeps Mn.b and at 0.545 um
# moves the drop.
test route-drop-least "another net's Metal2 Mn.b from the landing leaves the drop in place" -body {
    set plan [hand [list $a $b {metal2 550 700 850 1000}] [dict create a $a b $b]]
    set after [hantile::route_plan $plan net A ends {a b} track 1.69]
    list [lindex [dict get $after info routes A drops] 0] [routed $plan A ends {a b} track 1.69]
} -result {{150 1000} {}}

foreach ends {{a b} {b a}} {
    test route-drop-near-[join $ends -] "another net's Metal2 0.205 um from the landing moves the drop, ends $ends" -body {
        set plan [hand [list $a $b {metal2 545 700 845 1000}] [dict create a $a b $b]]
        set after [hantile::route_plan $plan net A ends $ends track 1.69]
        set drops [dict get $after info routes A drops]
        list [expr {[lindex $drops [lsearch $ends a]] ne {150 1000}}] [routed $plan A ends $ends track 1.69]
    } -result {1 {}}
}

test route-drop-blocked "another net's Metal2 along the whole end refuses the route" -body {
    set plan [hand [list $a $b {metal2 400 -500 700 1500}] [dict create a $a b $b]]
    routed $plan A ends {a b} track 1.69
} -result {error {ends reach}}

test route-drop-blocked-message "the refusal names the net and the end" -body {
    set plan [hand [list $a $b {metal2 400 -500 700 1500}] [dict create a $a b $b]]
    string match "*net clkb *terminal a *" [error_message {hantile::route_plan $plan net clkb ends {a b} track 1.69}]
} -result 1

# a Metal1 end under another net's Metal2 takes a Metal1 stub out
test route-drop-stub "a Metal1 end under another net's Metal2 is reached with a stub" -body {
    set plan [hand {{metal1 0 0 300 1000} {metal1 3000 0 3300 1000} {metal2 -100 -100 400 1100}} \
        {a {metal1 0 0 300 1000} b {metal1 3000 0 3300 1000}}]
    routed $plan A ends {a b} layer metal2 track 2.0
} -result {}

# own net
set strap {metal3 3000 0 3300 2500}
set via {via2 3050 50 3250 250}
test route-own-touch "the net's own Metal3 met by the trunk is taken" -body {
    set plan [hand [list $a $b $via $strap $other] [dict create a $a b $b]]
    routed $plan A ends {a b} track 1.69
} -result {}

foreach {name low result} {
    near  1305 {error {track clash}}
    least 1310 {}
} {
    test route-own-$name "the net's own Metal3 [expr {$low - 1100}] nm from the trunk, not touching it" -body {
        set plan [hand [list $a $b $via $strap [list metal3 1000 $low 3300 [expr {$low + 300}]]] [dict create a $a b $b]]
        routed $plan A ends {a b} track 1.0
    } -result $result
}

test route-own-extension "a drop is taken on Metal2 joined to the end" -body {
    set plan [hand [list $a $b {metal2 0 1000 300 1400}] [dict create a $a b $b]]
    set after [hantile::route_plan $plan net A ends {a b} track 1.69]
    list [lindex [dict get $after info routes A drops] 0] [routed $plan A ends {a b} track 1.69]
} -result {{150 1400} {}}

test route-own-extension-far "a drop is taken on Metal2 joined to the end, the track 0.6 um away" -body {
    set plan [hand [list $a $b {metal2 0 1000 300 1400}] [dict create a $a b $b]]
    set after [hantile::route_plan $plan net A ends {a b} track 2.0]
    list [lindex [dict get $after info routes A drops] 0] [routed $plan A ends {a b} track 2.0]
} -result {{150 1400} {}}

test route-bbox "the bbox grows over the route" -body {
    set after [hantile::route_plan $base net A ends {a b} track 3.0]
    expr {[dict get $after bbox] eq [hantile::union [lmap shape [dict get $after shapes] {lrange $shape 1 4}]]}
} -result 1

test route-info "the route is kept in the plan's info" -body {
    set after [hantile::route_plan $base net A ends {a b} track 1.69]
    dict get $after info routes A
} -result {layer metal3 track 1690 drops {{150 1000} {3150 1000}}}

# Nets that the ends carry: a supply word in a terminal's name, or the
# net of an earlier route. Every end stands apart, on Metal2.
proc post {x} {
    return [list metal2 $x 0 [expr {$x + 300}] 1000]
}
set posts {vdd 0 vss 3000 vnb 6000 first_vss 9000 a 12000 b 15000 c 18000 body 21000}
set named [hand [lmap {name x} $posts {post $x}] [dict map {name x} $posts {post $x}]]

foreach {name net ends} {
    vdd-vss    vss {vss vdd}
    vss-vdd    vdd {vss vdd}
    vnb-vss    vss {vnb vss}
    vss-vnb    vnb {vnb vss}
    signal-vss A   {a vss}
    vss-signal vss {vss a}
    prefixed   vdd {vdd first_vss}
    two-others x   {vss vdd}
    signal-body A  {a body}
} {
    test route-net-$name "net $net on ends $ends is refused" -body {
        error_rule [list hantile::route_plan $named net $net ends $ends track 1.69]
    } -result {ends net}
}

test route-net-message "the refusal names the route's net and the end's" -body {
    string match "*net vss *terminal vdd*net vdd*" [error_message {hantile::route_plan $named net vss ends {vss vdd} track 1.69}]
} -result 1

test route-net-message-ends "ends of two other nets are both named" -body {
    string match "*net x *terminal vss *net vss *terminal vdd *net vdd*" \
        [error_message {hantile::route_plan $named net x ends {vss vdd} track 1.69}]
} -result 1

test route-net-routed "an end routed as one net is refused on a supply" -body {
    set after [hantile::route_plan $named net A ends {a b} track 1.69]
    list [error_rule [list hantile::route_plan $after net vss ends {vss b} track 2.5]] \
        [string match "*net vss *terminal b*net A*" [error_message {hantile::route_plan $after net vss ends {vss b} track 2.5}]]
} -result {{ends net} 1}

test route-net-routed-signal "an end routed as one signal is refused on another" -body {
    set after [hantile::route_plan $named net A ends {a b} track 1.69]
    error_rule [list hantile::route_plan $after net B ends {b c} track 2.5]
} -result {ends net}

foreach {name plan net ends} {
    supply  named vss {vss first_vss}
    case    named VSS {vss first_vss}
    signal  named A   {a b}
    body    named vss {vss body}
} {
    test route-net-own-$name "net $net on ends $ends is taken" -body {
        routed [set $plan] $net ends $ends track 1.69
    } -result {}
}

test route-net-extend "a routed net takes one more end" -body {
    set after [hantile::route_plan $named net A ends {a b} track 1.69]
    routed $after A ends {b c} track 2.5
} -result {}

# a segment that would meet another net's shape names that net
test route-net-segment "a trunk that meets vdd's Metal3 names vdd" -body {
    set strap {metal3 1000 1500 2000 2500}
    set plan [hand [list $a $b $strap] [dict create a $a b $b vdd $strap]]
    list [error_rule [list hantile::route_plan $plan net A ends {a b} track 1.69]] \
        [string match "*net A *net vdd*" [error_message {hantile::route_plan $plan net A ends {a b} track 1.69}]]
} -result {{track clash} 1}

# The rails of a row of two inverters, as the test layout prim_row_1x
# draws it
set row [hantile::column_row_plan gap 0.6 columns {
    {first  inverter {wn 0.5 wp 1.0}}
    {second inverter {wn 1.0 wp 2.0}}
}]
foreach {name net ends} {
    vdd-vss    vss {vss vdd}
    vnb-vss    vss {vnb vss}
    ring-vss   vss {well_body sub}
    signal-vss mid {first_out vss}
    vss-signal vss {vss first_out}
} {
    test route-row-$name "in a row, net $net on ends $ends is refused" -body {
        error_rule [list hantile::route_plan $row net $net ends $ends track 0.6]
    } -result {ends net}
}

# The divider's row and routes as its layout script makes them, each route
# kept with the plan that it was given
proc divider_routes {} {
    global root
    set child [interp create]
    $child eval [list lappend auto_path [file join $root hantile]]
    $child eval {
        package require hantile
        proc hantile::draw {plan} {return [hantile::result $plan]}
        proc hantile::place_pins {args} {}
        rename hantile::route_plan hantile::route_plan_of_script
        proc hantile::route_plan {plan args} {
            set after [hantile::route_plan_of_script $plan {*}$args]
            lappend ::recorded [list $args $plan $after]
            return $after
        }
    }
    set failed [catch {$child eval [list source [file join $root cells tspc_div2 tspc_div2.tcl]]} message]
    set recorded [$child eval {set ::recorded}]
    interp delete $child
    return [list [expr {$failed ? $message : "ok"}] $recorded]
}

lassign [divider_routes] script recorded
testConstraint dividerBuilt [expr {$script eq "ok"}]

test route-divider-script "the layout script runs its routes" -body {
    set script
} -result ok

test route-divider-nets "the layout script routes ck, x, y, qb, ck1 and q1" -body {
    lmap route $recorded {dict get [lindex $route 0] net}
} -constraints dividerBuilt -result {ck x y qb ck1 q1}

set added {}
foreach route $recorded {
    lassign $route arguments before after
    set net [dict get $arguments net]
    dict set after info routes $net ends [dict get $arguments ends]
    dict set added $net [lrange [dict get $after shapes] [llength [dict get $before shapes]] end]

    test route-divider-$net "route $net joins its ends, meets no other net and keeps its spaces" -body {
        route_faults $before $after $net
    } -result {}
}

test route-divider-apart "every route's new Metal2 and Metal3 keep Mn.b from every other route's" -body {
    set bad {}
    set nets [dict keys $added]
    foreach first $nets index [lsearch -all $nets *] {
        foreach second [lrange $nets [expr {$index + 1}] end] {
            foreach shape [dict get $added $first] {
                set layers [common [conductors_of [lindex $shape 0]] {metal2 metal3}]
                foreach other [dict get $added $second] {
                    if {[llength [common $layers [conductors_of [lindex $other 0]]]]
                            && [gap [lrange $shape 1 4] [lrange $other 1 4]] < [hantile::rule Mn.b]} {
                        lappend bad [list $first $shape $second $other]
                    }
                }
            }
        }
    }
    set bad
} -result {}

test route-divider-separate "after every route the nets and supplies stay apart" -constraints dividerBuilt -body {
    lassign [lindex $recorded end] - - final
    set shapes [dict get $final shapes]
    set nets [nets $shapes]
    set found {}
    set all {}
    foreach route $recorded {
        set arguments [lindex $route 0]
        set ends [dict get $arguments ends]
        set values [lsort -unique [lmap end $ends {net_of $shapes $nets [dict get $final terminals $end]}]]
        lappend found [dict get $arguments net] [llength $values]
        lappend all {*}$values
    }
    foreach supply {vss vdd vnb vpb} {
        lappend all [net_of $shapes $nets [dict get $final terminals $supply]]
    }
    list $found [expr {[llength [lsort -unique $all]] == [llength $all]}]
} -result {{ck 1 x 1 y 1 qb 1 ck1 1 q1 1} 1}

test route-divider-grid "the routed divider is on the 5 nm grid" -constraints dividerBuilt -body {
    on_grid [lindex $recorded end 2]
} -result ok

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "route: $passed passed, $failed failed"
exit [expr {$failed > 0}]
