# Dogbone devices of the MOS array, the row and the TSPC stage, under plain tclsh

source [file join [file dirname [file normalize [info script]]] plans.tcl]

proc shapes_of {plan args} {
    set found {}
    foreach shape [dict get $plan shapes] {
        if {[lindex $shape 0] in $args} {
            lappend found [lrange $shape 1 4]
        }
    }
    return $found
}

proc inside {inner outer} {
    lassign $inner ix1 iy1 ix2 iy2
    lassign $outer ox1 oy1 ox2 oy2
    expr {$ix1 >= $ox1 && $iy1 >= $oy1 && $ix2 <= $ox2 && $iy2 <= $oy2}
}

proc least {values} {
    if {![llength $values]} {
        return none
    }
    format %g [tcl::mathfunc::min {*}$values]
}

# box wholly covered by the union of boxes
proc covered {box boxes} {
    lassign $box x1 y1 x2 y2
    set clipped {}
    foreach other $boxes {
        lassign $other ox1 oy1 ox2 oy2
        set cx1 [expr {max($x1, $ox1)}]
        set cy1 [expr {max($y1, $oy1)}]
        set cx2 [expr {min($x2, $ox2)}]
        set cy2 [expr {min($y2, $oy2)}]
        if {$cx1 < $cx2 && $cy1 < $cy2} {
            lappend clipped [list $cx1 $cy1 $cx2 $cy2]
        }
    }
    expr {[llength $clipped] && [union_area $clipped] == ($x2 - $x1) * ($y2 - $y1)}
}

# layers that Magic paints as Metal1 or Metal2
set metalTypes {
    metal1 {metal1 ndc pdc psc nsc pc via1}
    metal2 {metal2 via1}
}

# polygons of one metal under its area rule, and pairs closer than its space
proc metal_faults {plan metal area space} {
    global metalTypes
    set polygons [groups [shapes_of $plan {*}[dict get $metalTypes $metal]]]
    set faults {}
    foreach polygon $polygons {
        if {[union_area $polygon] < [hantile::rule_area $area]} {
            lappend faults [list $area [hantile::union $polygon]]
        }
    }
    foreach first [lrange $polygons 0 end-1] index [lsearch -all $polygons *] {
        foreach second [lrange $polygons [expr {$index + 1}] end] {
            foreach a $first {
                foreach b $second {
                    if {[gap $a $b] < [hantile::rule $space]} {
                        lappend faults [list $space $a $b]
                    }
                }
            }
        }
    }
    return $faults
}

proc metal_check {plan} {
    concat [metal_faults $plan metal1 M1.d M1.b] [metal_faults $plan metal2 Mn.d Mn.b]
}

# Nearest diffusion taller than a gate's channel, left and right of the
# gate's poly, for every poly that crosses the device Activ
proc steps {plan} {
    set device [shapes_of $plan ndiff pdiff]
    set out {}
    foreach poly [shapes_of $plan poly] {
        set crossed {}
        foreach box $device {
            if {[overlaps $poly $box]} {lappend crossed [lindex $box 3]}
        }
        if {![llength $crossed]} continue
        set channel [tcl::mathfunc::max {*}$crossed]
        set left {}
        set right {}
        foreach box $device {
            if {[lindex $box 3] <= $channel || [overlaps $poly $box]} continue
            if {[lindex $box 2] <= [lindex $poly 0]} {
                lappend left [gap $poly $box]
            } else {
                lappend right [gap $poly $box]
            }
        }
        lappend out [list [least $left] [least $right]]
    }
    return $out
}

# least space from any poly to any Activ that it does not cross
proc poly_clearance {plan} {
    set distances {}
    foreach poly [shapes_of $plan poly] {
        foreach box [shapes_of $plan ndiff pdiff psd nsd] {
            if {![overlaps $poly $box]} {lappend distances [gap $poly $box]}
        }
    }
    least $distances
}

# contacts on diffusion without Cnt.c of Activ all round, or nearer than Cnt.f to poly
proc contact_faults {plan} {
    set device [shapes_of $plan ndiff pdiff]
    set faults {}
    foreach contact [shapes_of $plan ndc pdc] {
        if {![covered [hantile::grow $contact [hantile::rule Cnt.c]] $device]} {
            lappend faults [list Cnt.c $contact]
        }
        foreach poly [shapes_of $plan poly] {
            if {[gap $contact $poly] < [hantile::rule Cnt.f]} {
                lappend faults [list Cnt.f $contact $poly]
            }
        }
    }
    return $faults
}

# diffusion heights, read from the contact columns left to right
proc node_heights {plan} {
    set enclosure [hantile::rule Cnt.c]
    set contacts [lsort -integer -index 0 [shapes_of $plan ndc pdc]]
    lmap contact $contacts {expr {[lindex $contact 3] + $enclosure}}
}

proc fixture {name} {
    set channel [open [file join $::root tests fixtures narrow $name.tcl]]
    set text [read $channel]
    close $channel
    regsub -all -line {^#.*$} $text {} text
    string trim $text
}

# a plan, or an error text that fails every test reading it
proc drawn {script} {
    if {[catch {uplevel 1 $script} plan]} {
        return "not drawn: $plan"
    }
    return $plan
}

proc geometry {plan} {
    list bbox [dict get $plan bbox] terminals [dict get $plan terminals] shapes [dict get $plan shapes]
}

set clear [format %g [hantile::rule Gat.d]]

# finger arrays that draw
foreach {name arguments expected} {
    n1       {type nmos w 0.15 nf 1}                         {{70 70}}
    n1-taps  {type nmos w 0.15 nf 1 taps bottom}             {{70 70}}
    n2       {type nmos w 0.15 nf 2}                         {{70 70} {70 70}}
    n2d      {type nmos w 0.15 l 0.135 nf 2 dummies 1 taps {bottom top left right}} {{70 70} {70 70} {70 70} {70 70}}
    p2       {type pmos w 0.22 nf 2 taps top}                {{70 70} {70 70}}
    p4d      {type pmos w 0.295 l 0.5 nf 4 dummies 1}         {{70 70} {70 70} {70 70} {70 70} {70 70} {70 70}}
    n3-long  {type nmos w 0.2 l 0.5 nf 3 taps {left right}}  {{70 70} {70 70} {70 70}}
} {
    set plan [drawn {hantile::mos_plan {*}$arguments}]

    test mos-$name-steps "every gate of $arguments steps to a diffusion exactly Gat.d away" -body {
        steps $plan
    } -result $expected

    test mos-$name-clear "no poly of $arguments comes nearer than Gat.d to an Activ" -body {
        poly_clearance $plan
    } -result $clear

    test mos-$name-channel "the channels of $arguments are w and the contacted diffusions tap width" -body {
        set w [hantile::length test w [dict get $plan info w]]
        set channels [lsort -unique [lmap gate [dict get $plan info gates] {hantile::height $gate}]]
        list [expr {$channels == $w}] [lsort -unique [node_heights $plan]] [lindex [dict get $plan info active] 3]
    } -result {1 300 300}

    test mos-$name-contacts "contacts of $arguments keep Cnt.c in Activ and Cnt.f from poly" -body {
        contact_faults $plan
    } -result {}

    test mos-$name-metal "$arguments meets M1.d, M1.b, Mn.d and Mn.b" -body {
        metal_check $plan
    } -result {}

    test mos-$name-grid "$arguments on the 5 nm grid" -body {
        on_grid $plan
    } -result ok
}

test mos-dogbone-edge "0.295 um is a dogbone, 0.30 um is one Activ" -body {
    list [llength [shapes_of [hantile::mos_plan type nmos w 0.295] ndiff]] [steps [hantile::mos_plan type nmos w 0.295]] \
        [llength [shapes_of [hantile::mos_plan type nmos w 0.30] ndiff]] [steps [hantile::mos_plan type nmos w 0.30]]
} -result {3 {{70 70}} 1 {{none none}}}

test mos-narrow-active "a dogbone's active box holds its widened diffusion" -body {
    set plan [hantile::mos_plan type pmos w 0.15 nf 2]
    expr {[hantile::union [shapes_of $plan pdiff]] eq [dict get $plan info active]}
} -result 1

# finger array limits
foreach {name arguments rule} {
    w-past       {w 0.145}          {w Act.a}
    w-past-nf2   {w 0.145 nf 2 dummies 1} {w Act.a}
    w-offgrid    {w 0.152}          {w grid}
    w-garbled    {w abc}            {w number}
    w-empty      {w {}}             {w number}
    w-list       {w {0.15 0.30}}    {w number}
    w-zero       {w 0}              {w Act.a}
} {
    test mos-limit-$name "$arguments stops with its rule" -body {
        error_rule [list hantile::mos_plan type nmos {*}$arguments]
    } -result $rule
}

foreach {name arguments} {
    w-least      {w 0.15}
    w-least-pmos {type pmos w 0.15 nf 3 taps bottom}
} {
    test mos-limit-$name "$arguments is within the rules" -body {
        error_rule [list hantile::mos_plan type nmos {*}$arguments]
    } -result {no error}
}

test mos-error-names "a too narrow width names w and Act.a" -body {
    catch {hantile::mos_plan type nmos w 0.145} message
    list [string match "hantile::mos_array: w = 0.145 *" $message] [string match "*(Act.a)" $message]
} -result {1 1}

# rows with per-gate widths
foreach {name widths nodes expected} {
    narrow-wide   {0.15 1.0}      {300 1000 1000}       {{70 70} {none none}}
    wide-narrow   {1.0 0.15}      {1000 1000 300}       {{none none} {70 70}}
    wide-mid      {1.0 0.15 1.0}  {1000 1000 1000 1000} {{none none} {70 70} {none none}}
    both-narrow   {0.15 0.22}     {300 300 300}         {{70 70} {70 70}}
    up            {0.5 0.22}      {500 500 300}         {{none none} {70 70}}
    down          {0.22 0.5}      {300 500 500}         {{70 70} {none none}}
    wide-down     {0.4 0.35}      {400 400 350}         {{none none} {70 none}}
    wide-up       {0.35 0.4}      {350 400 400}         {{none 70} {none none}}
} {
    set gates [lrange {a b c} 0 [expr {[llength $widths] - 1}]]
    set names [lrange {x y z u} 0 [llength $widths]]
    foreach type {nmos pmos} {
        set plan [drawn {hantile::mos_row_plan type $type w $widths gates $gates nodes $names}]

        test row-$type-$name-steps "row $widths steps Gat.d from each narrower gate" -body {
            steps $plan
        } -result $expected

        test row-$type-$name-heights "row $widths diffusions as tall as their wider gate, at least 0.30 um" -body {
            node_heights $plan
        } -result $nodes

        test row-$type-$name-clear "no poly of row $widths comes nearer than Gat.d to an Activ" -body {
            expr {[poly_clearance $plan] >= $clear}
        } -result 1

        test row-$type-$name-aligned "row $widths Activ bottoms at y = 0, pads in one row above the tallest" -body {
            set bottoms [lsort -unique [lmap box [shapes_of $plan ndiff pdiff] {lindex $box 1}]]
            set pads [lsort -unique [lmap gate $gates {lindex [dict get $plan terminals $gate] 2}]]
            set top [lindex [dict get $plan info active] 3]
            list $bottoms [llength $pads] [expr {$pads > $top}] [expr {$top == [tcl::mathfunc::max {*}$nodes]}]
        } -result {0 1 1 1}

        test row-$type-$name-contacts "contacts of row $widths keep Cnt.c in Activ and Cnt.f from poly" -body {
            contact_faults $plan
        } -result {}

        test row-$type-$name-metal "row $widths meets M1.d, M1.b, Mn.d and Mn.b" -body {
            metal_check $plan
        } -result {}

        test row-$type-$name-grid "row $widths on the 5 nm grid" -body {
            on_grid $plan
        } -result ok
    }
}

test row-gate-widths "each gate box is its own width" -body {
    set plan [hantile::mos_row_plan w {0.5 0.22} gates {a b} nodes {x y z} rail z]
    lmap gate [dict get $plan info gates] {hantile::height $gate}
} -result {500 220}

test row-one-width-list "a list of equal widths draws as the one width" -body {
    set one [hantile::mos_row_plan w 0.30 gates {a b} nodes {x y vss} rail vss]
    set each [hantile::mos_row_plan w {0.30 0.30} gates {a b} nodes {x y vss} rail vss]
    expr {[geometry $one] eq [geometry $each]}
} -result 1

foreach {name arguments rule} {
    w-past        {w 0.145}                                 {w Act.a}
    w-past-second {w {1.0 0.145} gates {a b} nodes {x y z}} {w Act.a}
    w-past-first  {w {0.145 1.0} gates {a b} nodes {x y z}} {w Act.a}
    w-long        {w {1.0 0.15 0.15} gates {a b} nodes {x y z}} {w count}
    w-short       {w {1.0 0.15} gates {a b c} nodes {x y z u}} {w count}
    w-garbled     {w {1.0 abc} gates {a b} nodes {x y z}}   {w number}
    w-brace       {w "\{1.0" gates {a b} nodes {x y z}}    {w syntax}
    w-empty       {w {}}                                    {w number}
    w-offgrid     {w {1.0 0.152} gates {a b} nodes {x y z}} {w grid}
} {
    test row-limit-$name "$arguments stops with its rule" -body {
        error_rule [list hantile::mos_row_plan {*}$arguments]
    } -result $rule
}

test row-limit-w-one "one width for two gates is within the rules" -body {
    error_rule {hantile::mos_row_plan w 0.15 gates {a b} nodes {x y z}}
} -result {no error}

test row-error-names "a wrong count of widths names w" -body {
    catch {hantile::mos_row_plan w {1.0 0.15 0.15} gates {a b} nodes {x y z}} message
    string match {hantile::mos_row: w = "1.0 0.15 0.15" must be one width or one for each gate} $message
} -result 1

# TSPC stages with per-gate widths
proc channel_under {plan type width terminal} {
    foreach box [shapes_of $plan $type] {
        if {[hantile::height $box] != $width} continue
        foreach poly [shapes_of $plan poly] {
            if {[overlaps $poly $box]} {
                lassign [dict get $plan terminals $terminal] - x1 - x2
                lassign [hantile::centre $poly] centre
                return [expr {$centre >= $x1 && $centre <= $x2}]
            }
        }
    }
    return "no $width nm channel"
}

test stage2-clk-narrow "stage 2 with wn {1.0 0.15} has its clocked NMOS at 0.15 um" -body {
    set plan [hantile::tspc_stage_plan stage 2 wn {1.0 0.15}]
    list [channel_under $plan ndiff 150 clk] [channel_under $plan ndiff 1000 in]
} -result {1 1}

test stage2-in-narrow "stage 2 with wn {0.15 1.0} has its evaluate NMOS at 0.15 um" -body {
    set plan [hantile::tspc_stage_plan stage 2 wn {0.15 1.0}]
    list [channel_under $plan ndiff 150 in] [channel_under $plan ndiff 1000 clk]
} -result {1 1}

test stage1-pmos-widths "stage 1 with wp {0.15 0.6} has its clocked PMOS at 0.15 um" -body {
    set plan [hantile::tspc_stage_plan stage 1 wn 0.5 wp {0.15 0.6}]
    list [channel_under $plan pdiff 150 clk] [channel_under $plan pdiff 600 in]
} -result {1 1}

foreach {name script} {
    stage2-n015   {hantile::tspc_stage_plan stage 2 wn {1.0 0.15}}
    stage2-n022   {hantile::tspc_stage_plan stage 2 wn {0.5 0.22} wp 0.6}
    stage2-in015  {hantile::tspc_stage_plan stage 2 wn {0.15 1.0} wp 0.15}
    stage1-narrow {hantile::tspc_stage_plan stage 1 wn 0.15 wp {0.15 0.6}}
    stage3-narrow {hantile::tspc_stage_plan stage 3 wn {0.15 0.5} wp 0.22 ln {0.145 0.135}}
    inv-narrow    {hantile::inverter_plan wn 0.15 wp 0.22}
    inv-narrow-nf {hantile::inverter_plan wn 0.22 wp 0.15 nfn 2 nfp 3 l 0.135}
} {
    set plan [drawn {hantile::isolated_column_plan [eval $script]}]

    test column-$name-metal "$script meets M1.d, M1.b, Mn.d and Mn.b" -body {
        metal_check $plan
    } -result {}

    test column-$name-clear "no poly of $script comes nearer than Gat.d to an Activ" -body {
        poly_clearance $plan
    } -result $clear

    test column-$name-contacts "contacts of $script keep Cnt.c in Activ and Cnt.f from poly" -body {
        contact_faults $plan
    } -result {}

    test column-$name-grid "$script on the 5 nm grid" -body {
        on_grid $plan
    } -result ok
}

foreach {name arguments rule} {
    wn-past     {stage 2 wn {1.0 0.145}}       {wn Act.a}
    wn-past-one {stage 3 wn 0.145}             {wn Act.a}
    wp-past     {stage 1 wp {0.145 1.0}}       {wp Act.a}
    wn-long     {stage 2 wn {1.0 0.15 0.15}}   {wn count}
    wp-long     {stage 2 wp {1.0 0.6}}         {wp count}
    wn-garbled  {stage 2 wn {1.0 x}}           {wn number}
    wp-brace    {stage 3 wp "\{0.5"}           {wp syntax}
} {
    test stage-limit-$name "stage $arguments stops with its rule" -body {
        error_rule [list hantile::tspc_stage_plan {*}$arguments]
    } -result $rule
}

test stage-message "a narrow stage width names the stage and wn" -body {
    catch {hantile::tspc_stage_plan stage 2 wn {1.0 0.145}} message
    string match {hantile::tspc_stage: wn = 0.145 um * (Act.a)} $message
} -result 1

# plans at 0.30 um and above stay as they were
foreach {name script} {
    mos_nmos_w030_dummies {hantile::mos_plan type nmos w 0.30 l 0.135 nf 2 dummies 1 taps bottom}
    mos_pmos_w030_taps    {hantile::mos_plan type pmos w 0.30 l 0.145 nf 2 dummies 1 taps {bottom top left right}}
    mos_nmos_w030_nf3     {hantile::mos_plan type nmos w 0.30 nf 3 taps top}
    row_nmos_w030_rail    {hantile::mos_row_plan type nmos w 0.30 l {0.135 0.145} gates {a b} nodes {x y vss} rail vss}
    row_pmos_w030_three   {hantile::mos_row_plan type pmos w 0.30 gates {a b c} nodes {n1 n2 n3 n4}}
    stage2_w030           {hantile::tspc_stage_plan stage 2 wn 0.30 wp 0.30 ln {0.135 0.145} lp 0.135}
} {
    test same-$name "$script draws as before the dogbone" -body {
        expr {[geometry [eval $script]] eq [fixture $name]}
    } -result 1
}

test same-fixture-missing "a missing reference plan is an error" -body {
    catch {fixture no_such_plan}
} -result 1

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "narrow: $passed passed, $failed failed"
exit [expr {$failed > 0}]
