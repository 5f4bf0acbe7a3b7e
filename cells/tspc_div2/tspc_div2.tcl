# TSPC divide-by-2: one row of columns in one isolated p-well

source [file join [file dirname [info script]] sizing.tcl]

proc tspc_div2::size {device key} {
    variable devices
    return [dict get $devices $device $key]
}

# one width, or one per gate where they differ
proc tspc_div2::widths {args} {
    foreach device $args {
        if {[size $device nf] != 1} {
            error "tspc_div2: $device must have one finger, as the stage columns draw single-finger devices"
        }
    }
    set values [lmap device $args {size $device w}]
    if {[llength [lsort -unique -real $values]] == 1} {
        return [lindex $values 0]
    }
    return $values
}

# the sizing gives total widths, the inverter column one finger's
proc tspc_div2::finger {device} {
    return [expr {[size $device w] / [size $device nf]}]
}

proc tspc_div2::lengths {args} {
    return [lmap device $args {size $device l}]
}

proc tspc_div2::inverter {name p n} {
    if {[size $p l] != [size $n l]} {
        error "tspc_div2: $p and $n must share one gate length in an inverter column"
    }
    return [list $name inverter [list wn [finger $n] wp [finger $p] l [size $n l] \
        nfn [size $n nf] nfp [size $p nf]]]
}

# columns, gates of each stage part in the order of its stack from the output
set columns [list \
    [tspc_div2::inverter clk1 clk_inv1_p clk_inv1_n] \
    [tspc_div2::inverter clk2 clk_inv2_p clk_inv2_n] \
    [list s1 stage [list stage 1 \
        wn [tspc_div2::widths s1_data_n] ln [tspc_div2::lengths s1_data_n] \
        wp [tspc_div2::widths s1_clock_p s1_data_p] lp [tspc_div2::lengths s1_clock_p s1_data_p]]] \
    [list s2 stage [list stage 2 \
        wn [tspc_div2::widths s2_evaluate_n s2_clock_n] ln [tspc_div2::lengths s2_evaluate_n s2_clock_n] \
        wp [tspc_div2::widths s2_precharge_p] lp [tspc_div2::lengths s2_precharge_p]]] \
    [list s3 stage [list stage 3 \
        wn [tspc_div2::widths s3_clock_n s3_pulldown_n] ln [tspc_div2::lengths s3_clock_n s3_pulldown_n] \
        wp [tspc_div2::widths s3_pullup_p] lp [tspc_div2::lengths s3_pullup_p]]] \
    [tspc_div2::inverter out1 out_inv1_p out_inv1_n] \
    [tspc_div2::inverter out2 out_inv2_p out_inv2_n] \
]

# Wider spaces beside the second stage leave room for the vias to its inner
# gate pads. The others keep the clock nets' links and drops off x and qb:
# at 0.21 um, ck coupled 1.2 fF into x and cost a quarter of fmax at ss_cold.
set row [hantile::column_row_plan columns $columns gap {0.60 0.60 0.60 0.80 0.60 0.21}]

# nets between columns on Metal3, each on its own track (um)
set routes {
    ck   0.60 {clk2_out s1_clk s2_clk s3_clk}
    x    1.60 {s1_out s2_in}
    y    2.00 {s2_out s3_in}
    qb   3.20 {s3_out s1_in out1_in}
    ck1  0.60 {clk1_out clk2_in}
    q1   0.60 {out1_out out2_in}
}
foreach {net track ends} $routes {
    set row [hantile::route_plan $row net $net ends $ends track $track]
}

set cell [hantile::draw $row]
hantile::place_pins [dict get $cell terminals]
