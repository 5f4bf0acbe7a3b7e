# Shared helpers: parameters, plans in nm, and painting into Magic

namespace eval hantile {
    namespace export mos_array mos_plan iso_well iso_well_plan draw pin shift
}

# Errors carry the procedure, the parameter and the rule, and use the
# error code {HANTILE PARAM name rule} so tests can match them.
proc hantile::fail {caller param rule message} {
    return -code error -errorcode [list HANTILE PARAM $param $rule] \
        "$caller: $param $message ($rule)"
}

# Merge key-value arguments over defaults; unknown keys and odd counts stop.
proc hantile::params {caller defaults arguments} {
    if {[llength $arguments] % 2} {
        return -code error -errorcode [list HANTILE PARAM arguments syntax] \
            "$caller: parameters must come as key value pairs, got \"$arguments\""
    }
    set merged $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            return -code error -errorcode [list HANTILE PARAM $key unknown] \
                "$caller: unknown parameter \"$key\" (known: [dict keys $defaults])"
        }
        dict set merged $key $value
    }
    return $merged
}

# A length in um, checked and returned in nm on the 5 nm grid
proc hantile::length {caller param value} {
    if {![string is double -strict $value]} {
        fail $caller $param grid "= \"$value\" is not a number in um"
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

# a device width in um that holds a contact, returned in nm
proc hantile::contacted_width {caller param value} {
    set nm [length $caller $param $value]
    if {$nm < [tap_width]} {
        fail $caller $param Cnt.c "= $value um is below [um [tap_width]] um, the narrowest Activ that holds a contact"
    }
    return $nm
}

# a gate length in um, returned in nm
proc hantile::gate_length {caller param value} {
    set nm [length $caller $param $value]
    if {$nm < [rule Gat.a]} {
        fail $caller $param Gat.a "= $value um is below the [rule_um Gat.a] um minimum gate length"
    }
    return $nm
}

# distinct sides among bottom, top, left and right
proc hantile::sides {caller param value} {
    foreach side $value {
        if {$side ni {bottom top left right} || [llength [lsearch -all -exact $value $side]] > 1} {
            return -code error -errorcode [list HANTILE PARAM $param sides] \
                "$caller: $param = \"$value\" must list distinct sides among bottom top left right"
        }
    }
    return $value
}

# A box {x1 y1 x2 y2} in um, returned in nm
proc hantile::box_param {caller param value} {
    if {[llength $value] != 4} {
        fail $caller $param grid "= \"$value\" is not a box of four coordinates"
    }
    set nm {}
    foreach coordinate $value {
        lappend nm [length $caller $param $coordinate]
    }
    lassign $nm x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        fail $caller $param grid "= \"$value\" is empty or inverted"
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

# four boxes of the frame between an outer and an inner box
proc hantile::frame {outer inner} {
    lassign $outer ox1 oy1 ox2 oy2
    lassign $inner ix1 iy1 ix2 iy2
    return [dict create \
        bottom [list $ox1 $oy1 $ox2 $iy1] \
        top    [list $ox1 $iy2 $ox2 $oy2] \
        left   [list $ox1 $iy1 $ix1 $iy2] \
        right  [list $ix2 $iy1 $ox2 $iy2]]
}

# A plan is a dict: shapes {{type x1 y1 x2 y2} ...}, terminals {name {type x1 y1 x2 y2}},
# info {...}. Coordinates are nm. bbox is the extent of the shapes.
proc hantile::plan_bbox {plan} {
    set boxes {}
    foreach shape [dict get $plan shapes] {
        lappend boxes [lrange $shape 1 4]
    }
    return [union $boxes]
}

# Apply a box map (a command prefix taking and returning a box) to every
# shape, terminal and box-valued info entry of a plan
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
    foreach key {active hole outer content nbox pwell} {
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

# Join plans into one: shapes add up, terminals of each plan get its prefix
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

# Metal2 path of 0.29 um through the points {x y} (nm), with a via1 at each
# end. Each end must land on Metal1 at least 0.29 um across in one
# direction and 0.21 um in the other (a contact strip or a rail).
proc hantile::m2_link {points} {
    set half 145
    set shapes {}
    foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
        lassign $from x1 y1
        lassign $to x2 y2
        lappend shapes [list metal2 [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
    }
    foreach end [list [lindex $points 0] [lindex $points end]] {
        lassign $end x y
        lappend shapes [list via1 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]]
    }
    return $shapes
}

proc hantile::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {5 * (($x1 + $x2) / 10)}] [expr {5 * (($y1 + $y2) / 10)}]]
}

# Move a plan so that its bbox starts at an origin given in um
proc hantile::place {caller plan origin} {
    if {[llength $origin] != 2} {
        fail $caller origin grid "= \"$origin\" is not a point {x y}"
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

# The plan as the caller sees it: bbox and terminals in um
proc hantile::result {plan} {
    set terminals {}
    dict for {name terminal} [dict get $plan terminals] {
        dict set terminals $name [list [lindex $terminal 0] {*}[box_um [lrange $terminal 1 4]]]
    }
    return [dict create bbox [box_um [dict get $plan bbox]] terminals $terminals \
        info [dict get $plan info]]
}

# painting order: wells, diffusion, poly, contacts, then metals upward
namespace eval hantile {
    variable order [dict create \
        dnwell 0 nwell 1 pwell 1 \
        ndiff 2 pdiff 2 psd 2 nsd 2 \
        poly 3 \
        ndc 4 pdc 4 psc 4 nsc 4 pc 4 \
        metal1 5 via1 6 metal2 7 \
        metal5 8 mimcap 9 mimcc 10 metal6 11 via6 12 metal7 13]
}

proc hantile::by_layer {a b} {
    variable order
    return [expr {[dict get $order [lindex $a 0]] - [dict get $order [lindex $b 0]]}]
}

# Paint a plan into the edit cell with Magic's own commands
proc hantile::draw {plan} {
    pushbox
    foreach shape [lsort -command hantile::by_layer [dict get $plan shapes]] {
        lassign $shape type x1 y1 x2 y2
        box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
        paint $type
    }
    popbox
    return [result $plan]
}

# Label several terminals of a result as ports: pairs of pin name and
# terminal name, numbered from first. Returns the next free index.
proc hantile::pins {result pairs {first 1}} {
    set index $first
    foreach {name terminal} $pairs {
        pin $name [dict get $result terminals $terminal] $index
        incr index
    }
    return $index
}

# Label a terminal box (um, as in a result) as a port of the edit cell
proc hantile::pin {name terminal {index {}}} {
    lassign $terminal type x1 y1 x2 y2
    pushbox
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $type
    if {$index ne {}} {
        port make $index
    } else {
        port make
    }
    popbox
}
