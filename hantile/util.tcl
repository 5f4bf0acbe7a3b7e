# Helpers shared by the hantile procedures

# public procedures
namespace eval hantile {
    namespace export \
        mos_array mos_plan mos_row mos_row_plan iso_well iso_well_plan \
        guard_ring guard_ring_plan inverter inverter_plan tspc_stage tspc_stage_plan \
        isolated_column_plan column_row column_row_plan route_plan via_stack via_stack_plan \
        place_pins joined_terminals mim_array mim_array_plan switch switch_plan \
        tap_strip tap_plan draw shift um box_um centre rule
}

# error code {HANTILE PARAM name rule}
proc hantile::fail {caller param rule message} {
    return -code error -errorcode [list HANTILE PARAM $param $rule] \
        "$caller: $param $message ($rule)"
}

# part errors in the caller's terms
proc hantile::as_caller {caller names script} {
    if {![catch {uplevel 1 $script} result options]} {
        return $result
    }
    set code [dict get $options -errorcode]
    if {[lrange $code 0 1] ne {HANTILE PARAM}} {
        return -options $options $result
    }
    set inner [lindex $code 2]
    set outer [expr {[dict exists $names $inner] ? [dict get $names $inner] : $inner}]
    regsub {^\S+: \S+} $result "$caller: $outer" message
    return -code error -errorcode [lreplace $code 2 2 $outer] $message
}

# key-value arguments over defaults; a required key has no default
proc hantile::params {caller defaults arguments {required {}}} {
    if {[llength $arguments] % 2} {
        return -code error -errorcode [list HANTILE PARAM arguments syntax] \
            "$caller: parameters must come as key value pairs, got \"$arguments\""
    }
    set merged $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key] && $key ni $required} {
            return -code error -errorcode [list HANTILE PARAM $key unknown] \
                "$caller: unknown parameter \"$key\" (known: [concat $required [dict keys $defaults]])"
        }
        dict set merged $key $value
    }
    foreach key $required {
        if {![dict exists $merged $key]} {
            return -code error -errorcode [list HANTILE PARAM $key missing] \
                "$caller: $key is required"
        }
    }
    return $merged
}

# length in um to nm, on grid
proc hantile::length {caller param value} {
    if {![string is double -strict $value]} {
        fail $caller $param number "= \"$value\" is not a number in um"
    }
    set nm [expr {$value * 1000.0}]
    set step [rule grid]
    if {abs($nm / $step - round($nm / $step)) > 1e-6} {
        fail $caller $param grid "= $value um is off the 0.005 um drawing grid"
    }
    return [expr {int(round($nm))}]
}

proc hantile::count {caller param value {least 1}} {
    if {![string is integer -strict $value] || $value < $least} {
        return -code error -errorcode [list HANTILE PARAM $param count] \
            "$caller: $param = \"$value\" must be a whole number of at least $least"
    }
    return $value
}

# nmos or pmos
proc hantile::device_type {caller value} {
    if {$value ni {nmos pmos}} {
        return -code error -errorcode [list HANTILE PARAM type device] \
            "$caller: type = \"$value\" must be nmos or pmos (sg13_lv_nmos, sg13_lv_pmos)"
    }
    return $value
}

# contacted device width
proc hantile::contacted_width {caller param value} {
    set nm [length $caller $param $value]
    if {$nm < [tap_width]} {
        fail $caller $param Cnt.c "= $value um is below [um [tap_width]] um, the narrowest Activ that holds a contact"
    }
    return $nm
}

# Device width from Act.a up. Below the contacted width the device is
# drawn as a dogbone, so only the channel is this narrow.
proc hantile::device_width {caller param value} {
    set nm [length $caller $param $value]
    if {$nm < [rule Act.a]} {
        fail $caller $param Act.a "= $value um is below the [rule_um Act.a] um minimum Activ width"
    }
    return $nm
}

# Gate-to-gate step of at least least, grown in 10 nm so that the
# contact centred between two gates stays on the 5 nm grid
proc hantile::gate_step {l step least} {
    if {$step >= $least} {
        return $step
    }
    return [expr {$l + 10 * (($least - $l + 9) / 10)}]
}

# gate length
proc hantile::gate_length {caller param value} {
    set nm [length $caller $param $value]
    if {$nm < [rule Gat.a]} {
        fail $caller $param Gat.a "= $value um is below the [rule_um Gat.a] um minimum gate length"
    }
    return $nm
}

# tap or ring sides
proc hantile::sides {caller param value} {
    foreach side $value {
        if {$side ni {bottom top left right} || [llength [lsearch -all -exact $value $side]] > 1} {
            return -code error -errorcode [list HANTILE PARAM $param sides] \
                "$caller: $param = \"$value\" must list distinct sides among bottom top left right"
        }
    }
    return $value
}

# box in um to nm
proc hantile::box_param {caller param value} {
    if {[llength $value] != 4} {
        fail $caller $param syntax "= \"$value\" is not a box of four coordinates"
    }
    set nm {}
    foreach coordinate $value {
        lappend nm [length $caller $param $coordinate]
    }
    lassign $nm x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        fail $caller $param order "= \"$value\" is empty or inverted"
    }
    return $nm
}

# box arithmetic in nm
proc hantile::grow {box by} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

proc hantile::union {boxes} {
    set first 1
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        if {$first} {
            lassign $box lx ly hx hy
            set first 0
            continue
        }
        set lx [expr {min($lx, $x1)}]
        set ly [expr {min($ly, $y1)}]
        set hx [expr {max($hx, $x2)}]
        set hy [expr {max($hy, $y2)}]
    }
    if {$first} {
        error "hantile::union: no boxes"
    }
    return [list $lx $ly $hx $hy]
}

proc hantile::width {box} {
    lassign $box x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc hantile::height {box} {
    lassign $box x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# frame between two boxes
proc hantile::frame {outer inner} {
    lassign $outer ox1 oy1 ox2 oy2
    lassign $inner ix1 iy1 ix2 iy2
    return [dict create \
        bottom [list $ox1 $oy1 $ox2 $iy1] \
        top    [list $ox1 $iy2 $ox2 $oy2] \
        left   [list $ox1 $iy1 $ix1 $iy2] \
        right  [list $ix2 $iy1 $ox2 $iy2]]
}

# plan extent
proc hantile::plan_bbox {plan} {
    set boxes {}
    foreach shape [dict get $plan shapes] {
        lappend boxes [lrange $shape 1 4]
    }
    return [union $boxes]
}

# box map over a whole plan
proc hantile::transform {plan map} {
    set moved {}
    foreach shape [dict get $plan shapes] {
        lappend moved [list [lindex $shape 0] {*}[{*}$map [lrange $shape 1 4]]]
    }
    dict set plan shapes $moved
    set terminals {}
    dict for {name terminal} [dict get $plan terminals] {
        dict set terminals $name [list [lindex $terminal 0] {*}[{*}$map [lrange $terminal 1 4]]]
    }
    dict set plan terminals $terminals
    foreach key {active hole outer content nbox pwell pmos} {
        if {[dict exists $plan info $key]} {
            dict set plan info $key [{*}$map [dict get $plan info $key]]
        }
    }
    if {[dict exists $plan info gates]} {
        dict set plan info gates [lmap box [dict get $plan info gates] {{*}$map $box}]
    }
    dict set plan bbox [plan_bbox $plan]
    return $plan
}

proc hantile::moved {dx dy box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc hantile::mirrored {box} {
    lassign $box x1 y1 x2 y2
    return [list $x1 [expr {-$y2}] $x2 [expr {-$y1}]]
}

proc hantile::shift {plan dx dy} {
    return [transform $plan [list hantile::moved $dx $dy]]
}

# mirror about y = 0
proc hantile::flip {plan} {
    return [transform $plan hantile::mirrored]
}

# plans joined, terminals prefixed
proc hantile::merge {args} {
    set shapes {}
    set terminals [dict create]
    foreach {prefix plan} $args {
        lappend shapes {*}[dict get $plan shapes]
        dict for {name terminal} [dict get $plan terminals] {
            dict set terminals $prefix$name $terminal
        }
    }
    set plan [dict create shapes $shapes terminals $terminals info [dict create]]
    dict set plan bbox [plan_bbox $plan]
    return $plan
}

# Magic's via1 area carries a 5 nm border around the 0.19 um cut
proc hantile::via_size {} {
    return [expr {[rule V1.a] + 10}]
}

# metal across a via1, V1.c1 on both sides
proc hantile::via_landing {} {
    return [expr {[rule V1.a] + 2 * [rule V1.c1]}]
}

# least Metal1 length for M1.d at this width
proc hantile::m1_length {width} {
    set area [rule_area M1.d]
    set step [expr {2 * [rule grid]}]
    return [expr {$step * (($area + $step * $width - 1) / ($step * $width))}]
}

# least square Metal1 pad for M1.d
proc hantile::m1_square {} {
    set step [expr {2 * [rule grid]}]
    set side [expr {$step * int(ceil(sqrt([rule_area M1.d]) / $step))}]
    while {$side * $side < [rule_area M1.d]} {
        incr side $step
    }
    return $side
}

# Metal2 path with a via1 at each end. An end must land on Metal1 at least
# 0.29 um across one way and 0.21 um the other.
proc hantile::m2_link {points} {
    set half [expr {[via_landing] / 2}]
    set via [expr {[via_size] / 2}]
    set shapes {}
    foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
        lassign $from x1 y1
        lassign $to x2 y2
        lappend shapes [list metal2 [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
    }
    foreach end [list [lindex $points 0] [lindex $points end]] {
        lassign $end x y
        lappend shapes [list via1 [expr {$x - $via}] [expr {$y - $via}] [expr {$x + $via}] [expr {$y + $via}]]
    }
    return $shapes
}

proc hantile::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {5 * (($x1 + $x2) / 10)}] [expr {5 * (($y1 + $y2) / 10)}]]
}

# bbox corner to an origin in um
proc hantile::place {caller plan origin} {
    if {[llength $origin] != 2} {
        fail $caller origin syntax "= \"$origin\" is not a point {x y}"
    }
    lassign $origin x y
    set x [length $caller origin $x]
    set y [length $caller origin $y]
    lassign [dict get $plan bbox] x1 y1
    return [shift $plan [expr {$x - $x1}] [expr {$y - $y1}]]
}

proc hantile::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc hantile::box_um {box} {
    set out {}
    foreach value $box {
        lappend out [um $value]
    }
    return $out
}

# caller's view in um
proc hantile::result {plan} {
    set terminals {}
    dict for {name terminal} [dict get $plan terminals] {
        dict set terminals $name [list [lindex $terminal 0] {*}[box_um [lrange $terminal 1 4]]]
    }
    return [dict create bbox [box_um [dict get $plan bbox]] terminals $terminals \
        info [dict get $plan info]]
}

# painting order
namespace eval hantile {
    variable order [dict create \
        dnwell 0 nwell 1 pwell 1 \
        ndiff 2 pdiff 2 psd 2 nsd 2 \
        poly 3 \
        ndc 4 pdc 4 psc 4 nsc 4 pc 4 \
        metal1 5 via1 6 metal2 7 via2 8 metal3 9 via3 10 metal4 11 via4 12 \
        metal5 13 via5 14 mimcap 15 mimcc 16 metal6 17 via6 18 metal7 19]
}

proc hantile::by_layer {a b} {
    variable order
    return [expr {[dict get $order [lindex $a 0]] - [dict get $order [lindex $b 0]]}]
}

# Magic's pushbox complains in a new cell that has no box yet
proc hantile::push_box {} {
    if {![box exists]} {
        box values 0 0 0 0
    }
    pushbox
}

# painting
proc hantile::draw {plan} {
    push_box
    foreach shape [lsort -command hantile::by_layer [dict get $plan shapes]] {
        lassign $shape type x1 y1 x2 y2
        box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
        paint $type
    }
    popbox
    return [result $plan]
}

# one port label
proc hantile::pin {name terminal {index {}}} {
    lassign $terminal type x1 y1 x2 y2
    push_box
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $type
    if {$index ne {}} {
        port make $index
    } else {
        port make
    }
    popbox
}
