# Row of columns in one isolated p-well, rails straight through

namespace eval hantile::columnrow {
    variable defaults [dict create \
        columns {}   \
        gap     0.21 \
        overhang 0.50 \
    ]
    variable kinds {inverter hantile::inverter_plan stage hantile::tspc_stage_plan}
}

# one column by kind
proc hantile::row_column {caller name kind parameters} {
    if {![dict exists $columnrow::kinds $kind]} {
        return -code error -errorcode [list HANTILE PARAM columns kind] \
            "$caller: column $name has kind \"$kind\", not one of [dict keys $columnrow::kinds]"
    }
    return [as_caller $caller {} {{*}[dict get $columnrow::kinds $kind] {*}$parameters}]
}

# extent without the wells
proc hantile::core_bbox {plan} {
    set boxes {}
    foreach shape [dict get $plan shapes] {
        if {[lindex $shape 0] ni {nwell pwell dnwell}} {
            lappend boxes [lrange $shape 1 4]
        }
    }
    return [union $boxes]
}

proc hantile::column_row_plan {args} {
    set caller hantile::column_row
    set p [params $caller $columnrow::defaults $args]

    # parameters
    set columns [dict get $p columns]
    foreach key {columns gap} {
        if {![string is list [dict get $p $key]]} {
            return -code error -errorcode [list HANTILE PARAM $key syntax] \
                "$caller: $key = \"[dict get $p $key]\" is not a list"
        }
    }
    if {![llength $columns]} {
        return -code error -errorcode [list HANTILE PARAM columns count] "$caller: columns is empty"
    }
    set names {}
    foreach column $columns {
        if {[llength $column] != 3} {
            return -code error -errorcode [list HANTILE PARAM columns syntax] \
                "$caller: column \"$column\" must be {name kind parameters}"
        }
        set name [lindex $column 0]
        if {![string is list [lindex $column 2]] || [llength [lindex $column 2]] % 2 || [dict exists [lindex $column 2] ptop]} {
            return -code error -errorcode [list HANTILE PARAM columns syntax] \
                "$caller: column $name must give its parameters as key value pairs, without ptop, which the row sets"
        }
        if {$name in $names} {
            return -code error -errorcode [list HANTILE PARAM columns name] \
                "$caller: column name $name is used twice"
        }
        lappend names $name
    }
    set gaps [dict get $p gap]
    if {[llength $gaps] == 1} {
        set gaps [lrepeat [expr {[llength $columns] - 1}] $gaps]
    }
    if {[llength $gaps] != [llength $columns] - 1} {
        return -code error -errorcode [list HANTILE PARAM gap count] \
            "$caller: gap = \"[dict get $p gap]\" must be one space or one between each two columns"
    }
    set least [expr {max([rule Act.b], [rule Mn.b], [rule M1.b], [rule Gat.b])}]
    set gaps [lmap gap $gaps {
        set nm [length $caller gap $gap]
        if {$nm < $least} {
            fail $caller gap Mn.b "= $gap um is below [um $least] um, the widest space between two columns' Activ, poly and metal"
        }
        set nm
    }]
    set overhang [length $caller overhang [dict get $p overhang]]
    set tieRoom [expr {[via_landing] + [rule Mn.b]}]
    if {$overhang < $tieRoom} {
        fail $caller overhang Mn.b "= [dict get $p overhang] um leaves no room for the VSS tie [um [rule Mn.b]] um from the end columns"
    }

    # common PMOS Activ top, above the tallest NMOS part and the widest PMOS
    set space [column_space]
    set nTop {}
    set pHeight {}
    foreach column $columns {
        lassign $column name kind parameters
        set plan [row_column $caller $name $kind $parameters]
        lappend nTop [lindex [dict get $plan info nbox] 3]
        lappend pHeight [expr {[height [dict get $plan info pwell]] - 2 * [rule NW.c]}]
    }
    set holeTop [expr {[tcl::mathfunc::max {*}$nTop] + $space}]
    set pTop [expr {$holeTop + [rule NW.c] + [tcl::mathfunc::max {*}$pHeight]}]

    # columns side by side
    set placed {}
    set cursor 0
    foreach column $columns gap [list {*}$gaps 0] {
        lassign $column name kind parameters
        set plan [row_column $caller $name $kind [dict merge $parameters [dict create ptop [um $pTop]]]]
        lassign [core_bbox $plan] x1 - x2
        set plan [shift $plan [expr {$cursor - $x1}] 0]
        set cursor [expr {$cursor + $x2 - $x1 + $gap}]
        lappend placed $name $plan
    }
    set row [merge {*}[concat {*}[lmap {name plan} $placed {list ${name}_ $plan}]]]

    # VSS and VDD rails over every column's own
    set vss {}
    set vdd {}
    set nboxes {}
    set pwells {}
    foreach {name plan} $placed {
        lappend vss [lrange [dict get $plan terminals vss] 1 4]
        lappend vdd [lrange [dict get $plan terminals vdd] 1 4]
        lappend nboxes [dict get $plan info nbox]
        lappend pwells [dict get $plan info pwell]
    }
    lassign [core_bbox $row] rowLeft - rowRight
    lassign [union $vss] - vssLow - vssHigh
    lassign [union $vdd] - vddLow - vddHigh
    set vssRail [list [expr {$rowLeft - $overhang}] $vssLow [expr {$rowRight + $overhang}] $vssHigh]
    set vddRail [list $rowLeft $vddLow $rowRight $vddHigh]
    dict lappend row shapes [list metal1 {*}$vssRail] [list metal1 {*}$vddRail]

    # isolated p-well under the NMOS parts, its NWell reaching over the PMOS
    # parts and an ntap strip on VPB above the VDD rail
    set content [union [list {*}$nboxes $vssRail]]
    set sides {bottom left right}
    set first [iso_well_plan box [box_um $content] ring_taps $sides ptap_sides $sides]
    lassign [dict get $first info hole] - - - hole
    lassign [dict get $first info outer] outerLeft - outerRight
    lassign [union $pwells] wellLeft - wellRight wellTop
    set tap [tap_width]
    set strapLow [expr {$vddHigh + [rule M1.b] - [rule Cnt.c] + [rule M1.c1]}]
    set strap [list [expr {$outerLeft + [rule NW.e]}] $strapLow [expr {$outerRight - [rule NW.e]}] [expr {$strapLow + $tap}]]
    set extendTop [expr {max($wellTop, [lindex $strap 3] + [rule NW.e])}]
    set extend [list [expr {min($outerLeft, $wellLeft)}] $hole [expr {max($outerRight, $wellRight)}] $extendTop]
    set well [iso_well_plan box [box_um $content] ring_taps $sides ptap_sides $sides extend [list [box_um $extend]]]
    lassign [tap_shapes n $strap] strapShapes strapMetal

    # substrate ring and the VSS rail tied to it at both ends
    set guard [guard_ring_plan kind p box [box_um [dict get $well bbox]]]
    lassign [centre [lrange [dict get $guard terminals ring_bottom] 1 4]] - ringY
    lassign [centre $vssRail] - railY
    set half [expr {[via_landing] / 2}]
    set ties {}
    foreach x [list [expr {[lindex $vssRail 0] + $half}] [expr {[lindex $vssRail 2] - $half}]] {
        lappend ties {*}[m2_link [list [list $x $railY] [list $x $ringY]]]
    }

    set plan [merge {} $row well_ $well guard_ $guard]
    dict lappend plan shapes {*}$strapShapes {*}$ties
    dict set plan terminals vss [list metal1 {*}$vssRail]
    dict set plan terminals vdd [list metal1 {*}$vddRail]
    dict set plan terminals vnb [dict get $well terminals body]
    dict set plan terminals vpb [dict get $well terminals ring]
    dict set plan terminals vpb_top [list metal1 {*}$strapMetal]
    dict set plan terminals sub [dict get $guard terminals ring]
    set pmos [list $rowLeft [expr {$holeTop + [rule NW.c]}] $rowRight $pTop]
    dict set plan info [dict create columns $names pmos $pmos \
        pwell [dict get $well info hole] outer [dict get $well info outer]]
    dict set plan bbox [plan_bbox $plan]
    return $plan
}

proc hantile::column_row {args} {
    return [draw [column_row_plan {*}$args]]
}
