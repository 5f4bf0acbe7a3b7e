# Routes between named terminals on Metal2 or Metal3

namespace eval hantile::route {
    variable defaults [dict create \
        net    {}     \
        ends   {}     \
        layer  metal3 \
        track  {}     \
        reach  1.0    \
    ]

    # Magic types that carry each metal
    variable carries {
        metal1 {metal1 ndc pdc psc nsc pc via1}
        metal2 {metal2 via1 via2}
        metal3 {metal3 via2 via3}
        metal4 {metal4 via3 via4}
        metal5 {metal5 via4 via5}
        metal6 {metal6 via5 via6 mimcc}
        metal7 {metal7 via6}
    }
    variable levels {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
    variable cutSpace {via1 V1.b via2 Vn.b via3 Vn.b via4 Vn.b}
}

# metal space by layer, from the rules
proc hantile::metal_space {layer} {
    if {$layer eq "metal1"} {
        return [rule M1.b]
    }
    return [rule Mn.b]
}

proc hantile::metal_width {layer} {
    if {$layer eq "metal1"} {
        return [rule M1.a]
    }
    return [rule Mn.a]
}

# metals that a Magic type carries
proc hantile::metals_of {type} {
    set found {}
    dict for {metal types} $route::carries {
        if {$type in $types} {
            lappend found $metal
        }
    }
    return $found
}

# edge-to-edge distance, negative when boxes overlap
proc hantile::box_distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
    if {$dx > 0 && $dy > 0} {
        return [expr {sqrt($dx * $dx + $dy * $dy)}]
    }
    return [expr {max($dx, $dy)}]
}

# conductor shapes of a plan joined by touch, as one list of component
# indices a shape
proc hantile::components {shapes} {
    set parent {}
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    set find {{parent i} {
        while {[lindex $parent $i] != $i} {
            set i [lindex $parent $i]
        }
        return $i
    }}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] metals box
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] others other
            if {[box_distance $box $other] > 0} {
                continue
            }
            set shared 0
            foreach metal $metals {
                if {$metal in $others} {
                    set shared 1
                    break
                }
            }
            if {!$shared} {
                continue
            }
            set a [apply $find $parent $i]
            set b [apply $find $parent $j]
            if {$a != $b} {
                lset parent $a $b
            }
        }
    }
    return [lmap i [lsearch -all $parent *] {apply $find $parent $i}]
}

# conductor shapes of a plan: {metals box}
proc hantile::conductors {plan} {
    set found {}
    foreach shape [dict get $plan shapes] {
        set metals [metals_of [lindex $shape 0]]
        if {[llength $metals]} {
            lappend found [list $metals [lrange $shape 1 4] [lindex $shape 0]]
        }
    }
    return $found
}

# groups of the conductors that a terminal touches on its own layer
proc hantile::groups_at {terminal conductors groups} {
    set box [lrange $terminal 1 4]
    set found {}
    foreach shape $conductors group $groups {
        lassign $shape metals other
        if {[lindex $terminal 0] in $metals && [box_distance $box $other] <= 0} {
            lappend found $group
        }
    }
    return $found
}

# Net names of the conductor groups, as a dict from group to names. A
# terminal names a supply by a word of its own name (vss in first_vss, vpb
# in vpb_top), and an earlier route names its ends, so a group takes every
# name of the terminals that touch it.
proc hantile::group_nets {plan conductors groups} {
    set named [dict create]
    dict for {name terminal} [dict get $plan terminals] {
        foreach supply [name_words $name $pintable::supplies] {
            dict lappend named $name $supply
        }
    }
    if {[dict exists $plan info nets]} {
        dict for {net names} [dict get $plan info nets] {
            foreach name $names {
                dict lappend named $name $net
            }
        }
    }
    set found [dict create]
    dict for {name nets} $named {
        if {![dict exists $plan terminals $name]} {
            continue
        }
        foreach group [groups_at [dict get $plan terminals $name] $conductors $groups] {
            dict lappend found $group {*}$nets
        }
    }
    return [dict map {group nets} $found {lsort -unique -nocase $nets}]
}

# The first shape of shapes that comes closer than its metal's space to a
# conductor of another net, or to one of its own net without touching it,
# which would leave a notch.
proc hantile::clash {shapes foreign {own {}}} {
    foreach shape $shapes {
        lassign $shape type x1 y1 x2 y2
        set box [list $x1 $y1 $x2 $y2]

        # Cuts of one kind merge where their areas meet, and Magic then
        # writes no cut at all, so a via keeps its space from every other.
        if {[dict exists $route::cutSpace $type]} {
            set space [rule [dict get $route::cutSpace $type]]
            foreach other [concat $foreign $own] {
                lassign $other - otherBox otherType
                if {$otherType eq $type && $otherBox ne $box && [box_distance $box $otherBox] < $space} {
                    return [list $type $box $otherBox]
                }
            }
        }
        foreach metal [metals_of $type] {
            set space [metal_space $metal]
            foreach other $foreign {
                lassign $other metals otherBox
                if {$metal in $metals && [box_distance $box $otherBox] < $space} {
                    return [list $metal $box $otherBox]
                }
            }
            foreach other $own {
                lassign $other metals otherBox
                if {$metal ni $metals} {
                    continue
                }
                set distance [box_distance $box $otherBox]
                if {$distance > 0 && $distance < $space && ![bridged $metal $box $otherBox [concat $own [as_conductors $shapes]]]} {
                    return [list $metal $box $otherBox]
                }
            }
        }
    }
    return {}
}

# Whether one shape of a metal fills the whole gap between two boxes that
# face each other, so that the gap is no notch.
proc hantile::bridged {metal a b shapes} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]
    set x2 [expr {min($ax2, $bx2)}]
    set y1 [expr {max($ay1, $by1)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$x1 < $x2} {
        set gap [list $x1 [expr {min($ay2, $by2)}] $x2 [expr {max($ay1, $by1)}]]
    } elseif {$y1 < $y2} {
        set gap [list [expr {min($ax2, $bx2)}] $y1 [expr {max($ax1, $bx1)}] $y2]
    } else {
        return 0
    }
    lassign $gap gx1 gy1 gx2 gy2
    foreach shape $shapes {
        lassign $shape metals box
        lassign $box cx1 cy1 cx2 cy2
        if {$metal in $metals && $cx1 <= $gx1 && $cy1 <= $gy1 && $cx2 >= $gx2 && $cy2 >= $gy2} {
            return 1
        }
    }
    return 0
}

# the shapes as conductors
proc hantile::as_conductors {shapes} {
    set found {}
    foreach shape $shapes {
        set metals [metals_of [lindex $shape 0]]
        if {[llength $metals]} {
            lappend found [list $metals [lrange $shape 1 4] [lindex $shape 0]]
        }
    }
    return $found
}

# via stack from a terminal's metal up to the route's, at a point
proc hantile::drop_shapes {from to x y} {
    if {$from eq $to} {
        return {}
    }
    set stack [via_stack_plan from $from to $to at [list [um $x] [um $y]]]
    return [dict get $stack shapes]
}

# Drop points on the middle lines of a net's own Metal1 and Metal2, nearest
# the track first, then the same with a Metal1 stub out to either side, for
# places that a via cannot reach directly.
proc hantile::drop_candidates {boxes track reach} {
    set step 10
    set direct {}
    set stubbed {}
    foreach terminal $boxes {
        lassign $terminal type x1 y1 x2 y2
        set tall [expr {$y2 - $y1 >= $x2 - $x1}]
        if {$tall} {
            set middle [expr {5 * (($x1 + $x2) / 10)}]
            lassign [list $y1 $y2] low high
        } else {
            set middle [expr {5 * (($y1 + $y2) / 10)}]
            lassign [list $x1 $x2] low high
        }
        set low [expr {$step * (($low + $step - 1) / $step)}]
        set along {}
        for {set v $low} {$v <= $high} {incr v $step} {
            lappend along $v
            lappend direct [list {*}[axes $tall $middle $v] 0 $terminal]
        }
        if {$type ne "metal1"} {
            continue
        }

        # stubs across the line, and on beyond its ends
        for {set offset $step} {$offset <= $reach} {incr offset $step} {
            foreach v [lsearch -all -inline -regexp $along {[05]0$}] {
                lappend stubbed [list {*}[axes $tall [expr {$middle + $offset}] $v] $offset $terminal]
                lappend stubbed [list {*}[axes $tall [expr {$middle - $offset}] $v] $offset $terminal]
            }
            lappend stubbed [list {*}[axes $tall $middle [expr {$high + $offset}]] $offset $terminal]
            lappend stubbed [list {*}[axes $tall $middle [expr {$low - $offset}]] $offset $terminal]
        }
    }
    set order [list hantile::nearer $track]
    return [concat [lsort -command $order $direct] [lsort -command $order $stubbed]]
}

# a point from its place across and along a line
proc hantile::axes {tall across along} {
    if {$tall} {
        return [list $across $along]
    }
    return [list $along $across]
}

proc hantile::nearer {track a b} {
    set da [expr {abs([lindex $a 1] - $track) + abs([lindex $a 2])}]
    set db [expr {abs([lindex $b 1] - $track) + abs([lindex $b 2])}]
    expr {$da - $db}
}

proc hantile::route_plan {plan args} {
    set caller hantile::route
    set p [params $caller $route::defaults $args]

    # parameters
    set net [dict get $p net]
    if {$net eq {}} {
        return -code error -errorcode [list HANTILE PARAM net missing] "$caller: net is required"
    }
    set layer [dict get $p layer]
    if {$layer ni {metal2 metal3}} {
        return -code error -errorcode [list HANTILE PARAM layer route] \
            "$caller: layer = \"$layer\" must be metal2 or metal3"
    }
    set ends [dict get $p ends]
    if {![string is list $ends]} {
        return -code error -errorcode [list HANTILE PARAM ends syntax] \
            "$caller: ends = \"$ends\" is not a list of terminal names"
    }
    if {[llength [lsort -unique $ends]] != [llength $ends]} {
        return -code error -errorcode [list HANTILE PARAM ends count] \
            "$caller: net $net names one terminal twice in \"$ends\""
    }
    if {[llength $ends] < 2} {
        return -code error -errorcode [list HANTILE PARAM ends count] \
            "$caller: net $net needs at least two ends, got \"$ends\""
    }
    set terminals {}
    foreach name $ends {
        if {![dict exists $plan terminals $name]} {
            return -code error -errorcode [list HANTILE PARAM ends terminal] \
                "$caller: net $net names terminal \"$name\", which the plan does not have"
        }
        set terminal [dict get $plan terminals $name]
        set level [lsearch $route::levels [lindex $terminal 0]]
        if {$level < 0 || $level > [lsearch $route::levels $layer]} {
            return -code error -errorcode [list HANTILE PARAM ends layer] \
                "$caller: terminal $name of net $net is on [lindex $terminal 0], not at or below $layer"
        }
        lappend terminals $terminal
    }
    if {[dict get $p track] eq {}} {
        return -code error -errorcode [list HANTILE PARAM track missing] "$caller: net $net needs a track"
    }
    set track [length $caller track [dict get $p track]]
    set reach [length $caller reach [dict get $p reach]]
    if {$reach < 0} {
        fail $caller reach range "= [dict get $p reach] um is negative"
    }

    # the net's own conductors: those joined to its ends
    set conductors [conductors $plan]
    set groups [components $conductors]
    set own {}
    foreach terminal $terminals {
        lappend own {*}[groups_at $terminal $conductors $groups]
    }

    # ends on another net
    set netsOf [group_nets $plan $conductors $groups]
    set carried {}
    foreach name $ends terminal $terminals {
        foreach group [lsort -unique [groups_at $terminal $conductors $groups]] {
            if {[dict exists $netsOf $group]} {
                foreach other [dict get $netsOf $group] {
                    lappend carried $name $other
                }
            }
        }
    }
    foreach {first firstNet} $carried {
        foreach {second secondNet} $carried {
            if {![string equal -nocase $firstNet $secondNet]} {
                return -code error -errorcode [list HANTILE PARAM ends net] \
                    "$caller: net $net names terminal $first of net $firstNet and terminal $second of net $secondNet"
            }
        }
    }
    foreach {name other} $carried {
        if {![string equal -nocase $other $net]} {
            return -code error -errorcode [list HANTILE PARAM ends net] \
                "$caller: net $net names terminal $name, which is on net $other"
        }
    }

    # An end on no net yet is told by its name, as in the pin tables, so
    # that net vss cannot take an inverter's out.
    set supply [expr {[string tolower $net] in $pintable::supplies}]
    foreach name $ends {
        if {[dict exists $carried $name]} {
            continue
        }
        if {$supply && ![rail_terminal $name]} {
            return -code error -errorcode [list HANTILE PARAM ends net] \
                "$caller: net $net names terminal $name, a signal terminal on no net yet, which a supply must not join"
        }
        if {!$supply && [rail_terminal $name]} {
            return -code error -errorcode [list HANTILE PARAM ends net] \
                "$caller: net $net names terminal $name, a rail terminal on no net yet, which a signal net must not join"
        }
    }
    set groupOf [dict create]
    foreach shape $conductors group $groups {
        dict set groupOf [list [lindex $shape 2] {*}[lindex $shape 1]] $group
    }
    set foreign {}
    foreach shape $conductors group $groups {
        if {$group ni $own} {
            lappend foreign $shape
        }
    }

    # one drop for each end, anywhere on the end's own Metal1 or Metal2
    set width [metal_width $layer]
    set half [expr {$width / 2}]
    set stubHalf [expr {[via_landing] / 2}]
    set drops {}
    set landings {}
    set shapes {}
    foreach name $ends terminal $terminals {
        set boxes [list $terminal]
        set mine [groups_at $terminal $conductors $groups]
        foreach shape [dict get $plan shapes] {
            lassign $shape type
            if {$type ni {metal1 metal2} || [lsearch $route::levels $type] > [lsearch $route::levels $layer]} {
                continue
            }
            if {[dict get $groupOf $shape] in $mine} {
                lappend boxes $shape
            }
        }
        set reachBox [grow [union [lmap b $boxes {lrange $b 1 4}]] [expr {$reach + 1000}]]
        set near {}
        foreach shape $foreign {
            if {[box_distance [lindex $shape 1] $reachBox] < 0} {
                lappend near $shape
            }
        }
        set nearOwn {}
        foreach shape $conductors group $groups {
            if {$group in $own && [box_distance [lindex $shape 1] $reachBox] < 0} {
                lappend nearOwn $shape
            }
        }
        lappend nearOwn {*}[as_conductors $shapes]
        set found {}
        foreach candidate [drop_candidates $boxes $track $reach] {
            lassign $candidate x y offset base
            set from [lindex $base 0]
            set trial [drop_shapes $from $layer $x $y]
            if {$offset != 0} {
                lassign $base - bx1 by1 bx2 by2
                if {$y >= $by1 && $y <= $by2 && ($x < $bx1 || $x > $bx2)} {
                    set stub [list metal1 [expr {min($x - $stubHalf, $bx1)}] [expr {$y - $stubHalf}] \
                        [expr {max($x + $stubHalf, $bx2)}] [expr {$y + $stubHalf}]]
                } else {
                    set stub [list metal1 [expr {$x - $stubHalf}] [expr {min($y - $stubHalf, $by1)}] \
                        [expr {$x + $stubHalf}] [expr {max($y + $stubHalf, $by2)}]]
                }
                lappend trial $stub
            }
            if {[clash $trial $near $nearOwn] eq {}} {
                set found [list $x $y $trial]
                break
            }
        }
        if {$found eq {}} {
            return -code error -errorcode [list HANTILE PARAM ends reach] \
                "$caller: net $net cannot drop to terminal $name without meeting another net within [um $reach] um"
        }
        lassign $found x y trial
        lappend drops [list $x $y]
        set landing [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
        foreach shape $trial {
            if {[lindex $shape 0] eq $layer} {
                set landing [lrange $shape 1 4]
            }
        }
        lappend landings $landing
        lappend shapes {*}$trial
    }

    # trunk on the track, a branch from it to each drop; a branch as wide as
    # the drop's landing where the two would leave a notch
    set xs [lmap drop $drops {lindex $drop 0}]
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    set trunk [list $layer [expr {$left - $half}] [expr {$track - $half}] [expr {$right + $half}] [expr {$track + $half}]]
    set routed [list $trunk]
    foreach drop $drops landing $landings {
        lassign $drop x y
        if {$y == $track} {
            continue
        }
        set branchHalf $half
        if {abs($y - $track) < [height $landing] / 2 + $half + [metal_space $layer]} {
            set branchHalf [expr {[width $landing] / 2}]
        }
        lappend routed [list $layer [expr {$x - $branchHalf}] [expr {min($y, $track) - $half}] \
            [expr {$x + $branchHalf}] [expr {max($y, $track) + $half}]]
    }
    lappend shapes {*}$routed
    set ownShapes {}
    foreach shape $conductors group $groups {
        if {$group in $own} {
            lappend ownShapes $shape
        }
    }
    set hit [clash $routed $foreign [concat $ownShapes [as_conductors [lrange $shapes 0 end-[llength $routed]]]]]
    if {$hit ne {}} {
        lassign $hit metal box other
        set whose "another net's or a notch of its own"
        foreach shape $conductors group $groups {
            if {[lindex $shape 1] eq $other && $group ni $own && [dict exists $netsOf $group]} {
                set whose "on net [join [dict get $netsOf $group] { and }]"
                break
            }
        }
        return -code error -errorcode [list HANTILE PARAM track clash] \
            "$caller: net $net on track [um $track] um comes within the $metal space of [box_um $other], $whose (at [box_um $box])"
    }

    dict lappend plan shapes {*}$shapes
    dict set plan info routes $net [list layer $layer track $track drops $drops]
    set named {}
    if {[dict exists $plan info nets $net]} {
        set named [dict get $plan info nets $net]
    }
    dict set plan info nets $net [lsort -unique [concat $named $ends]]
    dict set plan bbox [plan_bbox $plan]
    return $plan
}
