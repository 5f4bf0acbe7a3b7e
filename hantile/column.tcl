# Columns: an NMOS part below and a flipped PMOS part above, so that their
# gate pads face each other across the top edge of the isolated p-well.
# The inverter and the three TSPC stages are columns.

namespace eval hantile::column {
    variable inverter [dict create wn 1.0 wp 2.0 l 0.13 nfn 1 nfp 1]
    variable stage [dict create stage 1 wn 1.0 wp 1.0 ln 0.13 lp 0.13]

    # rows of each stage: gates and nodes from the output outwards, the
    # gate that both rows share, and the gate that only one row has
    variable stages {
        1 {p {gates {clk in} nodes {out a vdd}} n {gates {in} nodes {out vss}} shared in single {p clk}}
        2 {p {gates {clk} nodes {out vdd}} n {gates {in clk} nodes {out b vss}} shared clk single {n in}}
        3 {p {gates {in} nodes {out vdd}} n {gates {clk in} nodes {out c vss}} shared in single {n clk}}
    }
}

# Flip the PMOS part and lift it so its P+ is NW.c above the p-well edge,
# which lies the isolated well's space above the NMOS part; dx aligns x.
proc hantile::column_space {} {
    return [length hantile::iso_well space [dict get $isowell::defaults space]]
}

proc hantile::stack {nplan pplan dx} {
    set space [column_space]
    set pplan [flip $pplan]
    lassign [dict get $pplan info active] - pActiveLow
    lassign [dict get $nplan bbox] - - - nTop
    set lift [expr {$nTop + $space + [rule NW.c] - $pActiveLow}]
    return [shift $pplan $dx $lift]
}

# The column as one plan: both parts, their links, the column's terminals,
# and what its isolated well needs to know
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
    set n [mos_plan type nmos w [dict get $p wn] l [dict get $p l] nf [dict get $p nfn]]
    set pmos [mos_plan type pmos w [dict get $p wp] l [dict get $p l] nf [dict get $p nfp]]

    set dx [expr {[lindex [dict get $n terminals gate] 1] - [lindex [dict get $pmos terminals gate] 1]}]
    set pmos [stack $n $pmos $dx]

    # gate bars joined on Metal1, drain bars on Metal2 at the right end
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
    set n [mos_row_plan type nmos w [dict get $p wn] l [dict get $p ln] rail vss {*}[dict get $table n]]
    set pmos [mos_row_plan type pmos w [dict get $p wp] l [dict get $p lp] rail vdd {*}[dict get $table p]]

    # shared gate pads on one vertical line
    set shared [dict get $table shared]
    lassign [centre [lrange [dict get $n terminals $shared] 1 4]] nx
    lassign [centre [lrange [dict get $pmos terminals $shared] 1 4]] px
    set pmos [stack $n $pmos [expr {$nx - $px}]]

    lassign [dict get $n terminals $shared] - - y1
    lassign [dict get $pmos terminals $shared] - - - - y2
    set gateLink [list [expr {$nx - 130}] $y1 [expr {$nx + 130}] $y2]

    # output: Metal2 from the NMOS output column up across the gap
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

# The isolated well for a column: the NMOS part in the p-well, no ptaps or
# ntaps across the top edge where the column's links cross, and nBuLay and
# NWell over the PMOS part, at least pnp.band in both directions.
proc hantile::iso_column_plan {column args} {
    # the column placed its PMOS for this space, so it is not the caller's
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

# A column ready for a test cell or a block: the column, its isolated well,
# a P+ guard ring on the substrate around both, and the NMOS rail tied to
# that ring on Metal2 so that the substrate and VSS are one net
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
