# Inverter and TSPC stage columns

namespace eval hantile::column {
    variable inverter [dict create wn 1.0 wp 2.0 l 0.13 nfn 1 nfp 1 ptop {}]
    variable stage [dict create stage 1 wn 1.0 wp 1.0 ln 0.13 lp 0.13 ptop {}]

    # stage rows, from the output outwards
    variable stages {
        1 {p {gates {clk in} nodes {out a vdd}} n {gates {in} nodes {out vss}} shared in single {p clk}}
        2 {p {gates {clk} nodes {out vdd}} n {gates {in clk} nodes {out b vss}} shared clk single {n in}}
        3 {p {gates {in} nodes {out vdd}} n {gates {clk in} nodes {out c vss}} shared in single {n clk}}
    }
}

# space of the column's isolated well
proc hantile::column_space {} {
    return [length hantile::iso_well space [dict get $isowell::defaults space]]
}

# PMOS part flipped, P+ NW.c above the p-well, or its Activ top at ptop
# (um) so that columns of one row share their rails
proc hantile::stack {nplan pplan dx {caller hantile::stack} {ptop {}}} {
    set space [column_space]
    set pplan [flip $pplan]
    lassign [dict get $pplan info active] - pActiveLow - pActiveHigh
    lassign [dict get $nplan bbox] - - - nTop
    set lift [expr {$nTop + $space + [rule NW.c] - $pActiveLow}]
    if {$ptop ne {}} {
        set top [length $caller ptop $ptop]
        set least [expr {$pActiveHigh + $lift}]
        if {$top < $least} {
            fail $caller ptop nmosi.c "= $ptop um puts the PMOS Activ within [um [expr {$space + [rule NW.c]}]] um of the NMOS part, below [um $least] um"
        }
        set lift [expr {$lift + $top - $least}]
    }
    return [shift $pplan $dx $lift]
}

# both parts as one plan
proc hantile::column_plan {n pmos links terminals parameters} {
    set plan [merge n_ $n p_ $pmos]
    dict lappend plan shapes {*}$links
    dict set plan terminals $terminals
    dict set plan info [dict create nbox [dict get $n bbox] \
        pwell [lrange [dict get $pmos terminals well] 1 4] parameters $parameters \
        space [column_space]]
    dict set plan bbox [plan_bbox $plan]
    return $plan
}

proc hantile::inverter_plan {args} {
    set caller hantile::inverter
    set p [params $caller $column::inverter $args]
    set n [as_caller $caller {w wn nf nfn} {
        mos_plan type nmos w [dict get $p wn] l [dict get $p l] nf [dict get $p nfn]
    }]
    set pmos [as_caller $caller {w wp nf nfp} {
        mos_plan type pmos w [dict get $p wp] l [dict get $p l] nf [dict get $p nfp]
    }]

    set dx [expr {[lindex [dict get $n terminals gate] 1] - [lindex [dict get $pmos terminals gate] 1]}]
    set pmos [stack $n $pmos $dx $caller [dict get $p ptop]]

    # gate and drain links
    lassign [dict get $n terminals gate] - gx1 gy1
    lassign [dict get $pmos terminals gate] - - - - gy2
    set gateLink [list $gx1 $gy1 [expr {$gx1 + 260}] $gy2]
    lassign [dict get $n terminals drain] - - dy1 nx2
    lassign [dict get $pmos terminals drain] - - - px2 dy2
    set x2 [expr {min($nx2, $px2)}]
    set drainLink [list [expr {$x2 - 250}] $dy1 $x2 $dy2]

    return [column_plan $n $pmos [list [list metal1 {*}$gateLink] [list metal2 {*}$drainLink]] \
        [dict create in [list metal1 {*}$gateLink] out [list metal2 {*}$drainLink] \
             vss [dict get $n terminals source] vdd [dict get $pmos terminals source]] $p]
}

proc hantile::inverter {args} {
    return [draw [inverter_plan {*}$args]]
}

proc hantile::tspc_stage_plan {args} {
    set caller hantile::tspc_stage
    set p [params $caller $column::stage $args]
    set stage [dict get $p stage]
    if {![dict exists $column::stages $stage]} {
        return -code error -errorcode [list HANTILE PARAM stage count] \
            "$caller: stage = \"$stage\" must be 1, 2 or 3"
    }
    set table [dict get $column::stages $stage]
    set n [as_caller $caller {w wn l ln} {
        mos_row_plan type nmos w [dict get $p wn] l [dict get $p ln] rail vss {*}[dict get $table n]
    }]
    set pmos [as_caller $caller {w wp l lp} {
        mos_row_plan type pmos w [dict get $p wp] l [dict get $p lp] rail vdd {*}[dict get $table p]
    }]

    # shared gate pads aligned
    set shared [dict get $table shared]
    lassign [centre [lrange [dict get $n terminals $shared] 1 4]] nx
    lassign [centre [lrange [dict get $pmos terminals $shared] 1 4]] px
    set pmos [stack $n $pmos [expr {$nx - $px}] $caller [dict get $p ptop]]

    lassign [dict get $n terminals $shared] - - y1
    lassign [dict get $pmos terminals $shared] - - - - y2
    set gateLink [list [expr {$nx - 130}] $y1 [expr {$nx + 130}] $y2]

    # output link on Metal2
    lassign [centre [lrange [dict get $n terminals out] 1 4]] ox oy
    lassign [centre [lrange [dict get $pmos terminals out] 1 4]] qx qy
    lassign [dict get $n bbox] - - - nTop
    lassign [dict get $pmos terminals $shared] - - padLow
    set gap [expr {5 * (($nTop + $padLow) / 10)}]
    set outLink [m2_link [list [list $ox $oy] [list $ox $gap] [list $qx $gap] [list $qx $qy]]]

    lassign [dict get $table single] side name
    set single [dict get [expr {$side eq "n" ? $n : $pmos}] terminals $name]
    return [column_plan $n $pmos [list [list metal1 {*}$gateLink] {*}$outLink] \
        [dict create $shared [list metal1 {*}$gateLink] $name $single \
             out [dict get $n terminals out] \
             vss [dict get $n terminals vss] vdd [dict get $pmos terminals vdd]] $p]
}

proc hantile::tspc_stage {args} {
    return [draw [tspc_stage_plan {*}$args]]
}

# isolated well of a column
proc hantile::iso_column_plan {column args} {
    # space is fixed by the column's PMOS placement
    if {[dict exists $args space]} {
        return -code error -errorcode [list HANTILE PARAM space column] \
            "hantile::iso_column: space is set by the column ([um [dict get $column info space]] um)"
    }
    set args [dict merge $args [dict create space [um [dict get $column info space]]]]
    set box [box_um [dict get $column info nbox]]
    set sides {bottom left right}
    set first [iso_well_plan box $box ring_taps $sides ptap_sides $sides {*}$args]
    lassign [dict get $first info hole] - - - holeTop
    lassign [dict get $first info outer] ox1 - ox2
    lassign [dict get $column info pwell] px1 - px2 py2
    set least [expr {[rule pnp.band] + 100}]
    set x1 [expr {min($ox1, $px1)}]
    set x2 [expr {max($ox2, $px2, $x1 + $least)}]
    set y2 [expr {max($py2, $holeTop + $least)}]
    set extend [box_um [list $x1 $holeTop $x2 $y2]]
    return [iso_well_plan box $box ring_taps $sides ptap_sides $sides extend [list $extend] {*}$args]
}

# Column with its isolated well and a P+ guard ring. The NMOS rail is tied
# to the ring on Metal2, as the substrate is VSS.
proc hantile::isolated_column_plan {column args} {
    set well [iso_column_plan $column {*}$args]
    set guard [guard_ring_plan kind p box [box_um [dict get $well bbox]]]
    lassign [centre [lrange [dict get $column terminals vss] 1 4]] x y
    lassign [centre [lrange [dict get $guard terminals ring_bottom] 1 4]] - ringY
    set tie [m2_link [list [list $x $y] [list $x $ringY]]]

    set plan [merge {} $column {} [dict create shapes $tie terminals {}] well_ $well guard_ $guard]
    dict set plan terminals vnb [dict get $well terminals body]
    dict set plan terminals vpb [dict get $well terminals ring]
    dict set plan terminals sub [dict get $guard terminals ring]
    dict set plan info [dict get $column info]
    return $plan
}
