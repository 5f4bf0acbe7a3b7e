# Plans of the hantile procedures, under plain tclsh

source [file join [file dirname [file normalize [info script]]] plans.tcl]

# layers that Magic paints as Metal1 or Metal2
set metalTypes {
    metal1 {metal1 ndc pdc psc nsc pc via1}
    metal2 {metal2 via1}
}

# polygons of one metal under its area rule, and pairs closer than its space
proc metal_faults {plan metal area space} {
    global metalTypes
    set boxes {}
    foreach type [dict get $metalTypes $metal] {
        lappend boxes {*}[shapes_of $plan $type]
    }
    set polygons [groups $boxes]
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

# box arithmetic
test union-order-1 "union picks the extremes whatever the order" -body {
    list [hantile::union {{0 0 10 10} {-5 2 3 20}}] [hantile::union {{-5 2 3 20} {0 0 10 10}}]
} -result {{-5 0 10 20} {-5 0 10 20}}

test union-empty "union of nothing is an error" -body {
    catch {hantile::union {}}
} -result 1

# MOS array geometry
# gates counts dummies; poly is one shape a gate, a pad a dummy, and the gate bar
foreach {name arguments gates polys} {
    n1   {type nmos w 1.0 l 0.13 nf 1}                  1 2
    n4d  {type nmos w 2.0 l 0.13 nf 4 dummies 1}        6 9
    p3   {type pmos w 0.5 l 0.5 nf 3}                   3 4
    p4d  {type pmos w 2.0 l 0.5 nf 4 dummies 1}         6 9
    n1w  {type nmos w 0.3 l 0.135 nf 1 taps bottom}    1 2
} {
    set plan [hantile::mos_plan {*}$arguments]
    set nf [dict get $plan info nf]

    test mos-$name-fingers "one gate a finger, dummies beside" -body {
        list [llength [dict get $plan info gates]] [llength [shapes_of $plan poly]]
    } -result [list $nf $polys]

    test mos-$name-contacts "a contact column on every diffusion" -body {
        set type [expr {[dict get $plan info type] eq "nmos" ? "ndc" : "pdc"}]
        llength [shapes_of $plan $type]
    } -result [expr {$gates + 1}]

    test mos-$name-gates-cross "every real gate crosses the Activ" -body {
        set active [dict get $plan info active]
        set bad {}
        foreach gate [dict get $plan info gates] {
            if {![inside $gate $active]} {lappend bad $gate}
        }
        set bad
    } -result {}

    test mos-$name-terminals "gate, source and drain boxes on their layers, inside the bbox" -body {
        set out {}
        foreach name {gate source drain} {
            set terminal [dict get $plan terminals $name]
            lappend out [lindex $terminal 0] [inside [lrange $terminal 1 4] [dict get $plan bbox]]
        }
        set out
    } -result {metal1 1 metal1 1 metal2 1}

    test mos-$name-drain-vias "one via on every drain column, all under the drain bar" -body {
        set drain [lrange [dict get $plan terminals drain] 1 4]
        set vias [shapes_of $plan via1]
        set under 0
        foreach via $vias {
            incr under [inside $via $drain]
        }
        list [llength $vias] $under
    } -result [list [expr {($nf + 1) / 2}] [expr {($nf + 1) / 2}]]

    test mos-$name-bbox "bbox is the extent of every shape" -body {
        expr {[dict get $plan bbox] eq [hantile::plan_bbox $plan]}
    } -result 1

    test mos-$name-grid "every coordinate on the 5 nm grid" -body {
        on_grid $plan
    } -result ok
}

test mos-pmos-nwell "a PMOS NWell encloses P+ by NW.c" -body {
    set plan [hantile::mos_plan type pmos w 1.0 nf 2 taps {top left}]
    set well [lrange [dict get $plan terminals well] 1 4]
    set bad {}
    foreach box [concat [shapes_of $plan pdiff] [shapes_of $plan nsd]] {
        if {![inside $box $well [hantile::rule NW.c]]} {lappend bad $box}
    }
    set bad
} -result {}

test mos-nmos-no-nwell "an NMOS draws no NWell" -body {
    llength [shapes_of [hantile::mos_plan type nmos w 1.0 taps {bottom top}] nwell]
} -result 0

test mos-taps "a body terminal for each chosen side" -body {
    set plan [hantile::mos_plan type nmos w 1.0 taps {left bottom}]
    lsort [lsearch -all -inline [dict keys [dict get $plan terminals]] body*]
} -result {body body_bottom body_left}

test mos-taps-kind "NMOS taps are psd, PMOS taps nsd" -body {
    list [llength [shapes_of [hantile::mos_plan type nmos w 1.0 taps {top right}] psd]] \
         [llength [shapes_of [hantile::mos_plan type pmos w 1.0 taps {top right}] nsd]]
} -result {2 2}

test mos-no-taps "no taps, no body terminal" -body {
    dict exists [dict get [hantile::mos_plan type nmos w 1.0] terminals] body
} -result 0

test mos-origin "origin puts the bbox corner there" -body {
    lrange [dict get [hantile::mos_plan type nmos w 1.0 nf 2 taps bottom origin {3.5 -2}] bbox] 0 1
} -result {3500 -2000}

test mos-shift "shift moves shapes and terminals alike" -body {
    set plan [hantile::mos_plan type nmos w 1.0 nf 2]
    set moved [hantile::shift $plan 100 -50]
    lassign [dict get $plan terminals gate] - x1 y1
    lassign [dict get $moved terminals gate] - mx1 my1
    list [expr {$mx1 - $x1}] [expr {$my1 - $y1}]
} -result {100 -50}

test mos-dummies-shorted "dummy gates reach the source bar, not the gate bar" -body {
    set plan [hantile::mos_plan type nmos w 1.0 nf 2 dummies 1]
    set source [lrange [dict get $plan terminals source] 1 4]
    set gate [lrange [dict get $plan terminals gate] 1 4]
    set onSource 0
    set onGate 0
    foreach cut [shapes_of $plan pc] {
        incr onSource [inside $cut $source]
        incr onGate [inside $cut $gate]
    }
    list $onSource $onGate
} -result {2 2}

test mos-result-um "result gives um" -body {
    dict get [hantile::result [hantile::mos_plan type nmos w 1.0 origin {0 0}]] bbox
} -result {0.000 0.000 0.810 1.860}

# MOS array limits, each just past its rule
foreach {name arguments rule} {
    l-short       {l 0.125}             {l Gat.a}
    w-narrow      {w 0.145}             {w Act.a}
    w-offgrid     {w 1.002}             {w grid}
    l-offgrid     {l 0.1325}            {l grid}
    w-garbled     {w abc}               {w number}
    w-empty       {w {}}                {w number}
    type-wrong    {type nfet}           {type device}
    nf-zero       {nf 0}                {nf count}
    nf-fraction   {nf 1.5}              {nf count}
    dummies-two   {dummies 2}           {dummies count}
    dummies-odd   {nf 3 dummies 1}      {nf dummies}
    taps-twice    {taps {top top}}      {taps sides}
    taps-unknown  {taps middle}         {taps sides}
    unknown-key   {width 1.0}           {width unknown}
    odd-count     {w}                   {arguments syntax}
    origin-short  {origin {1}}          {origin syntax}
    origin-off    {origin {0.001 0}}    {origin grid}
} {
    test mos-limit-$name "$arguments stops with its rule" -body {
        error_rule [list hantile::mos_plan type nmos w 1.0 {*}$arguments]
    } -result $rule
}

foreach {name arguments} {
    l-least {l 0.13}
    w-least {w 0.15}
    dummies-even {nf 2 dummies 1}
} {
    test mos-limit-$name "$arguments is within the rules" -body {
        error_rule [list hantile::mos_plan type nmos w 1.0 {*}$arguments]
    } -result {no error}
}

# type and w have no default
foreach {name arguments rule} {
    type-missing  {w 1.0 nf 2}          {type missing}
    w-missing     {type pmos nf 2}      {w missing}
    both-missing  {}                    {type missing}
} {
    test mos-required-$name "mos_plan $arguments stops on the missing parameter" -body {
        error_rule [list hantile::mos_plan {*}$arguments]
    } -result $rule
}

test mos-required-message "the message names the missing parameter" -body {
    error_message {hantile::mos_plan type nmos l 0.13}
} -result {hantile::mos_array: w is required}

test mos-error-names "the message names the parameter and the rule" -body {
    catch {hantile::mos_plan type nmos w 1.0 l 0.12} message
    list [string match "*l = 0.12*" $message] [string match "*Gat.a*" $message]
} -result {1 1}

# narrow end of the MOS array against the metal rules
foreach {name arguments} {
    n-w30        {type nmos w 0.30 nf 1 taps bottom}
    p-w30        {type pmos w 0.30 nf 1 taps {top right}}
    n-w30-nf3    {type nmos w 0.30 nf 3}
    n-w30-d      {type nmos w 0.30 l 0.135 nf 2 dummies 1}
    p-w30-d      {type pmos w 0.30 l 0.145 nf 2 dummies 1 taps {bottom top left right}}
    n-w30-long   {type nmos w 0.30 l 0.5 nf 2}
    n-w35        {type nmos w 0.35 nf 2}
    n-w355       {type nmos w 0.355 nf 2}
} {
    test mos-metal-$name "$arguments meets M1.d, M1.b, Mn.d and Mn.b" -body {
        metal_check [hantile::mos_plan {*}$arguments]
    } -result {}
}

foreach {w width} {0.35 300 0.355 290} {
    test mos-drain-strip-$w "a drain strip of a $w um finger is widened only below M1.d" -body {
        set plan [hantile::mos_plan type nmos w $w nf 1]
        set drain [lrange [dict get $plan terminals drain] 1 4]
        set strips {}
        foreach box [shapes_of $plan metal1] {
            if {[lindex $box 1] > 0 && [overlaps $box $drain]} {lappend strips [hantile::width $box]}
        }
        set strips
    } -result $width
}

test mos-gate-bar "a single gate's bar is long enough for M1.d" -body {
    set gate [lrange [dict get [hantile::mos_plan type nmos w 0.30 nf 1] terminals gate] 1 4]
    expr {[hantile::width $gate] * [hantile::height $gate] >= [hantile::rule_area M1.d]}
} -result 1

# a via1 tie on the middle of the source bar, as the columns draw it
foreach w {0.30 0.37 0.375 1.0} {
    test mos-source-tie-$w "a tie on the source bar of a $w um device keeps Mn.b from the drain bar" -body {
        set plan [hantile::mos_plan type nmos w $w nf 2]
        lassign [hantile::centre [lrange [dict get $plan terminals source] 1 4]] x y
        dict lappend plan shapes {*}[hantile::m2_link [list [list $x $y] [list $x [expr {$y - 2000}]]]]
        metal_faults $plan metal2 Mn.d Mn.b
    } -result {}
}

# isolated well geometry
set content {0 0 2.0 1.5}
set plan [hantile::iso_well_plan box $content]
set hole [dict get $plan info hole]
set outer [dict get $plan info outer]

test iso-ring-width "the NWell ring is the asked width on every side" -body {
    set widths {}
    dict for {side box} [hantile::frame $outer $hole] {
        lappend widths [expr {min([hantile::width $box], [hantile::height $box])}]
    }
    set widths
} -result {900 900 900 900}

test iso-nbulay-under-ring "nBuLay covers the whole ring" -body {
    set covered 0
    foreach box [shapes_of $plan dnwell] {
        incr covered [inside $outer $box]
    }
    set covered
} -result 1

test iso-pwell "the p-well is the ring's hole" -body {
    shapes_of $plan pwell
} -result [list $hole]

test iso-ptaps "ptap ring inside the hole, nmosi.c from the NWell" -body {
    set bad {}
    foreach box [shapes_of $plan psd] {
        if {![inside $box $hole [hantile::rule nmosi.c]]} {lappend bad $box}
    }
    list [llength [shapes_of $plan psd]] $bad
} -result {4 {}}

test iso-ntaps "ntap ring NW.e inside the ring NWell" -body {
    set bad {}
    set edge [hantile::rule NW.e]
    foreach box [shapes_of $plan nsd] {
        if {![inside $box $outer $edge] || [overlaps $box [hantile::grow $hole $edge]]} {
            lappend bad $box
        }
    }
    list [llength [shapes_of $plan nsd]] $bad
} -result {4 {}}

test iso-nbulay-enclosure "nBuLay encloses every p-well Activ by nmosi.b" -body {
    set bad {}
    foreach box [shapes_of $plan psd] {
        if {![inside $box $outer [hantile::rule nmosi.b]]} {lappend bad $box}
    }
    set bad
} -result {}

test iso-terminals "body on the ptaps, ring on the ntaps" -body {
    set body [lrange [dict get $plan terminals body] 1 4]
    set ring [lrange [dict get $plan terminals ring] 1 4]
    list [inside $body $hole] [inside $ring $hole] [inside $ring $outer]
} -result {1 0 1}

test iso-ring-taps "ring taps only on the chosen sides" -body {
    set plan [hantile::iso_well_plan box $content ring_taps {bottom top left}]
    list [llength [shapes_of $plan nsd]] [dict exists [dict get $plan terminals] ring_right]
} -result {3 0}

test iso-extend "an extension gets NWell and nBuLay" -body {
    set plan [hantile::iso_well_plan box $content extend {{3.0 0 6.0 2.5}}]
    list [llength [shapes_of $plan dnwell]] [expr {{3000 0 6000 2500} in [shapes_of $plan nwell]}]
} -result {2 1}

# isolated well limits
foreach {name arguments rule} {
    box-missing      {}                                  {box missing}
    box-garbled      {box {0 0 1}}                       {box syntax}
    box-inverted     {box {1 1 0 0}}                     {box order}
    box-words        {box {a b c d}}                     {box number}
    ring-narrow      {box {0 0 1 1} ring 0.615}          {ring nmosi.d}
    ring-no-tap      {box {0 0 1 1} ring 0.775}          {ring NW.e}
    ring-enclosure   {box {0 0 1 1} ring 0.80 space 0.435} {ring nmosi.b}
    space-short      {box {0 0 1 1} space 0.385}         {space nmosi.c}
    clearance-short  {box {0 0 1 1} clearance 0.205}     {clearance Act.b}
    extend-narrow    {box {0 0 1 1} extend {{2.85 0 3.845 4}}} {extend NBL.a}
    extend-pnp       {box {0 0 1 1} extend {{2.85 0 5.13 4}}}  {extend pnp.band}
    extend-pnp-high  {box {0 0 1 1} extend {{2.85 0 6 2.28}}}  {extend pnp.band}
    extend-apart     {box {0 0 1 1} extend {{30 0 33 4}}}   {extend NW.a}
    ring-taps-empty  {box {0 0 1 1} ring_taps {}}        {ring_taps sides}
    ring-taps-wrong  {box {0 0 1 1} ring_taps {inner}}   {ring_taps sides}
    unknown-key      {box {0 0 1 1} guard 1}             {guard unknown}
} {
    test iso-limit-$name "$arguments stops with its rule" -body {
        error_rule [list hantile::iso_well_plan {*}$arguments]
    } -result $rule
}

foreach {name arguments} {
    ring-least      {box {0 0 1 1} ring 0.80 space 0.44}
    ring-tap-least  {box {0 0 1 1} ring 0.78 space 0.46}
    extend-pnp-over {box {0 0 1 1} extend {{2.85 0 5.135 4}}}
    clearance-least {box {0 0 1 1} clearance 0.21}
} {
    test iso-limit-$name "$arguments is within the rules" -body {
        error_rule [list hantile::iso_well_plan {*}$arguments]
    } -result {no error}
}

# tap strip
foreach {name arguments rule} {
    narrow        {kind p box {0 0 2 0.295}}     {box Cnt.c}
    narrow-high   {kind n box {0 0 0.295 2}}     {box Cnt.c}
    activ-wide    {kind n box {0 0 0.405 0.3}}   {box Act.d}
    activ-high    {kind n box {0 0 0.3 0.405}}   {box Act.d}
    implant-wide  {kind p box {0 0 0.63 0.3}}    {box pSD.k}
    implant-high  {kind p box {0 0 0.3 0.63}}    {box pSD.k}
    kind          {kind x box {0 0 2 0.3}}       {kind device}
    garbled       {kind p box {0 0 2}}           {box syntax}
    words         {kind p box {a b c d}}         {box number}
    missing       {kind p}                       {box missing}
    positional    {p {0 0 2 0.3}}                {p unknown}
    odd-count     {kind}                         {arguments syntax}
} {
    test tap-limit-$name "tap $arguments stops with its rule" -body {
        error_rule [list hantile::tap_plan {*}$arguments]
    } -result $rule
}

foreach {name arguments} {
    activ-least    {kind n box {0 0 0.41 0.3}}
    activ-high     {kind n box {0 0 0.3 0.41}}
    implant-least  {kind p box {0 0 0.635 0.3}}
    implant-high   {kind p box {0 0 0.3 0.635}}
} {
    test tap-limit-$name "tap $arguments is within the rules" -body {
        error_rule [list hantile::tap_plan {*}$arguments]
    } -result {no error}

    test tap-metal-$name "tap $arguments meets M1.d" -body {
        metal_faults [hantile::tap_plan {*}$arguments] metal1 M1.d M1.b
    } -result {}
}

test tap-shapes "a tap is diffusion, contacts and Metal1" -body {
    lsort [lmap shape [dict get [hantile::tap_plan kind n box {0 0 2 0.3}] shapes] {lindex $shape 0}]
} -result {metal1 nsc nsd}

test tap-default-kind "a tap is a ptap unless asked" -body {
    dict get [hantile::tap_plan box {0 0 2 0.3}] info kind
} -result p

# plan transforms
test flip-twice "flipping twice gives the plan back" -body {
    set plan [hantile::mos_plan type nmos w 1.0 nf 2 taps bottom]
    expr {[hantile::flip [hantile::flip $plan]] eq $plan}
} -result 1

test flip-mirror "flip mirrors about y = 0" -body {
    set plan [hantile::mos_plan type nmos w 1.0]
    lassign [dict get $plan bbox] x1 y1 x2 y2
    expr {[dict get [hantile::flip $plan] bbox] eq [list $x1 [expr {-$y2}] $x2 [expr {-$y1}]]}
} -result 1

test merge-prefix "merged terminals carry their prefix" -body {
    lsort [dict keys [dict get [hantile::merge a_ [hantile::mos_plan type nmos w 1.0] b_ [hantile::tap_plan kind p box {0 0 1 0.3}]] terminals]]
} -result {a_drain a_gate a_source b_tap}

test m2-link "a link is one Metal2 piece a leg and a via at each end" -body {
    set shapes [hantile::m2_link {{0 0} {0 1000} {2000 1000}}]
    lmap shape $shapes {lindex $shape 0}
} -result {metal2 metal2 via1 via1}

# MOS row
test row-gates "one pad a gate, named" -body {
    set plan [hantile::mos_row_plan gates {a b c} nodes {n1 n2 n3 n4}]
    list [llength [dict get $plan info gates]] [lsort [dict keys [dict get $plan terminals]]]
} -result {3 {a b c n1 n1_0 n2 n2_1 n3 n3_2 n4 n4_3}}

test row-rail "a rail node joins a bar below the row" -body {
    set plan [hantile::mos_row_plan gates {a b} nodes {x y vss} rail vss]
    lassign [dict get $plan terminals vss] layer - y1 - y2
    list $layer [expr {$y2 < 0}] [dict exists [dict get $plan terminals] vss_2]
} -result {metal1 1 1}

test row-lengths "each gate its own length" -body {
    set plan [hantile::mos_row_plan gates {a b} nodes {x y z} l {0.13 0.5}]
    lmap gate [dict get $plan info gates] {hantile::width $gate}
} -result {130 500}

test row-pads-apart "neighbouring gate pads keep M1.b" -body {
    set plan [hantile::mos_row_plan gates {a b} nodes {x y z}]
    lassign [dict get $plan terminals a] - - - ax2
    lassign [dict get $plan terminals b] - bx1
    expr {$bx1 - $ax2 >= [hantile::rule M1.b]}
} -result 1

foreach {name arguments} {
    four         {w 0.30 gates {a b c} nodes {n1 n2 n3 n4}}
    rail-right   {w 0.30 gates {a b} nodes {x y vss} rail vss}
    rail-left    {w 0.30 gates {a b} nodes {vss y x} rail vss}
    rail-both    {w 0.30 gates {a b} nodes {vss y vss} rail vss}
    lengths-up   {type pmos w 0.30 gates {a b} nodes {x y z} l {0.135 0.145}}
    lengths-down {type pmos w 0.30 gates {a b} nodes {x y z} l {0.145 0.135}}
    long         {w 0.30 gates {a b} nodes {x y z} l 0.5}
    w35          {w 0.35 gates {a b} nodes {x y z}}
    w355         {w 0.355 gates {a b} nodes {x y z}}
} {
    test row-metal-$name "row $arguments meets M1.d and M1.b" -body {
        metal_check [hantile::mos_row_plan {*}$arguments]
    } -result {}
}

# node pitch: two widened strips need more than a widened strip beside a rail strip
foreach {nodes steps} {
    {x y vss} {530 510}
    {vss y x} {510 530}
} {
    test row-step-[join $nodes -] "node pitches of $nodes at w 0.30" -body {
        set plan [hantile::mos_row_plan w 0.30 gates {a b} nodes $nodes rail vss]
        set centres [lmap index {0 1 2} {
            lindex [hantile::centre [lrange [dict get $plan terminals [lindex $nodes $index]_$index] 1 4]] 0
        }]
        list [expr {[lindex $centres 1] - [lindex $centres 0]}] [expr {[lindex $centres 2] - [lindex $centres 1]}]
    } -result $steps
}

test row-grid "every coordinate on the 5 nm grid" -body {
    on_grid [hantile::mos_row_plan type pmos gates {a b} nodes {x y z} l {0.135 0.145} rail z]
} -result ok

foreach {name arguments rule} {
    nodes-short   {gates {a b} nodes {x y}}              {nodes count}
    gates-empty   {gates {} nodes {x}}                   {gates count}
    l-count       {gates {a b} nodes {x y z} l {0.13 0.13 0.13}} {l count}
    l-short       {gates {a b} nodes {x y z} l {0.13 0.125}}     {l Gat.a}
    rail-unknown  {rail vdd}                             {rail count}
    w-narrow      {w 0.145}                              {w Act.a}
    type-wrong    {type nfet}                            {type device}
} {
    test row-limit-$name "$arguments stops with its rule" -body {
        error_rule [list hantile::mos_row_plan {*}$arguments]
    } -result $rule
}

# guard rings
test guard-p "a P+ ring is four psd strips, space from the box" -body {
    set plan [hantile::guard_ring_plan kind p box {0 0 2 1} space 0.3]
    set strips [shapes_of $plan psd]
    list [llength $strips] [llength [shapes_of $plan nwell]] \
        [inside [hantile::grow {0 0 2000 1000} 300] [lindex $strips 0] 0]
} -result {4 0 0}

test guard-p-closed "the P+ ring encloses the box on every side" -body {
    set plan [hantile::guard_ring_plan kind p box {0 0 2 1} space 0.3]
    lassign [dict get $plan info outer] x1 y1 x2 y2
    list $x1 $y1 $x2 $y2
} -result {-600 -600 2600 1600}

test guard-n "an n ring sits in its own NWell, NW.e all round" -body {
    set plan [hantile::guard_ring_plan kind n box {0 0 2 1}]
    set bad {}
    set wells [shapes_of $plan nwell]
    foreach strip [shapes_of $plan nsd] {
        set ok 0
        foreach well $wells {
            if {[hantile::width $strip] >= [hantile::height $strip]} {
                lassign $strip sx1 sy1 sx2 sy2
                lassign $well wx1 wy1 wx2 wy2
                if {$wy1 <= $sy1 - 240 && $wy2 >= $sy2 + 240} {set ok 1}
            } else {
                lassign $strip sx1 sy1 sx2 sy2
                lassign $well wx1 wy1 wx2 wy2
                if {$wx1 <= $sx1 - 240 && $wx2 >= $sx2 + 240} {set ok 1}
            }
        }
        if {!$ok} {lappend bad $strip}
    }
    list [llength $wells] $bad
} -result {4 {}}

test guard-n-space "the n ring's NWell keeps NW.d from the box" -body {
    set plan [hantile::guard_ring_plan kind n box {0 0 2 1}]
    set bad {}
    foreach well [shapes_of $plan nwell] {
        if {[overlaps $well [hantile::grow {0 0 2000 1000} [hantile::rule NW.d]]]} {lappend bad $well}
    }
    set bad
} -result {}

foreach {name arguments rule} {
    p-space    {kind p box {0 0 1 1} space 0.205}   {space Act.b}
    n-space    {kind n box {0 0 1 1} space 0.545}   {space NW.d}
    width      {kind p box {0 0 1 1} width 0.295}   {width Cnt.c}
    kind       {kind x box {0 0 1 1}}               {kind device}
    box        {kind p}                             {box missing}
    box-words  {kind p box {a b c d}}               {box number}
} {
    test guard-limit-$name "$arguments stops with its rule" -body {
        error_rule [list hantile::guard_ring_plan {*}$arguments]
    } -result $rule
}

foreach {name arguments} {
    p-space {kind p box {0 0 1 1} space 0.21}
    n-space {kind n box {0 0 1 1} space 0.55}
} {
    test guard-limit-$name "$arguments is within the rules" -body {
        error_rule [list hantile::guard_ring_plan {*}$arguments]
    } -result {no error}
}

# isolated well with open sides
test iso-ptap-sides "no ptaps on the top side, strips stop at the content" -body {
    set plan [hantile::iso_well_plan box {0 0 2 1.5} ptap_sides {bottom left right}]
    set hole [dict get $plan info hole]
    set bad {}
    foreach box [shapes_of $plan psd] {
        if {![inside $box $hole [hantile::rule nmosi.c]]} {lappend bad $box}
    }
    list [llength [shapes_of $plan psd]] [lindex $hole 3] $bad
} -result {3 1900 {}}

test iso-ptap-bottom "the ptaps always include the bottom" -body {
    error_rule {hantile::iso_well_plan box {0 0 1 1} ptap_sides {left right}}
} -result {ptap_sides sides}

# columns
test inverter-terminals "an inverter has in, out and both rails" -body {
    set plan [hantile::inverter_plan]
    lmap name {in out vss vdd} {lindex [dict get $plan terminals $name] 0}
} -result {metal1 metal2 metal1 metal1}

test inverter-pmos-above "the PMOS P+ is NW.c above the p-well edge" -body {
    set plan [hantile::inverter_plan wn 1.0 wp 2.0]
    set space [hantile::length test space [dict get $hantile::isowell::defaults space]]
    lassign [dict get $plan info nbox] - - - nTop
    set low {}
    foreach box [shapes_of $plan pdiff] {lappend low [lindex $box 1]}
    expr {[tcl::mathfunc::min {*}$low] - ($nTop + $space)}
} -result [hantile::rule NW.c]

foreach stage {1 2 3} single {clk in clk} {
    test stage-$stage-terminals "stage $stage exposes in, clk, out and rails" -body {
        lsort [dict keys [dict get [hantile::tspc_stage_plan stage $stage] terminals]]
    } -result {clk in out vdd vss}

    test stage-$stage-grid "stage $stage on the 5 nm grid" -body {
        on_grid [hantile::tspc_stage_plan stage $stage wn 1.5 wp 1.5 ln 0.135 lp 0.145]
    } -result ok

    test stage-$stage-devices "stage $stage has its devices" -body {
        set plan [hantile::tspc_stage_plan stage $stage]
        list [llength [shapes_of $plan ndiff]] [llength [shapes_of $plan pdiff]]
    } -result [dict get {1 {1 1} 2 {1 1} 3 {1 1}} $stage]
}

# narrow columns against the metal rules, finished as in the test cells
foreach {name script} {
    inv-w30        {hantile::inverter_plan wn 0.30 wp 0.30}
    inv-wn30       {hantile::inverter_plan wn 0.30 wp 2.0}
    inv-wp30       {hantile::inverter_plan wn 2.0 wp 0.30}
    inv-wn37       {hantile::inverter_plan wn 0.37 wp 1.0}
    inv-wn375      {hantile::inverter_plan wn 0.375 wp 1.0}
    inv-w30-nf2    {hantile::inverter_plan wn 0.30 wp 0.30 nfn 2 nfp 3 l 0.135}
    stage1-w30     {hantile::tspc_stage_plan stage 1 wn 0.30 wp 0.30}
    stage2-w30     {hantile::tspc_stage_plan stage 2 wn 0.30 wp 0.30 ln {0.135 0.145} lp 0.135}
    stage2-w30-rev {hantile::tspc_stage_plan stage 2 wn 0.30 wp 0.30 ln {0.145 0.135} lp 0.145}
    stage3-w30     {hantile::tspc_stage_plan stage 3 wn 0.30 wp 0.30 ln {0.145 0.135} lp 0.145}
    stage1-wn30    {hantile::tspc_stage_plan stage 1 wn 0.30 wp 2.0}
    stage1-wp30    {hantile::tspc_stage_plan stage 1 wn 2.0 wp 0.30}
} {
    test column-metal-$name "$script meets M1.d, M1.b, Mn.d and Mn.b" -body {
        metal_check [hantile::isolated_column_plan [eval $script]]
    } -result {}
}

foreach {name arguments} {
    n-w30   {kind n wn 0.30}
    tg-w30  {kind tg wn 0.30 wp 0.30 nfn 2 nfp 1 l 0.135}
    tg-wp30 {kind tg wn 2.0 wp 0.30}
} {
    test switch-metal-$name "switch $arguments meets M1.d, M1.b, Mn.d and Mn.b" -body {
        metal_check [hantile::switch_plan {*}$arguments]
    } -result {}
}

# column errors name the column's own parameter
foreach {name arguments rule} {
    wn-narrow   {wn 0.145}          {wn Act.a}
    wp-narrow   {wp 0.145}          {wp Act.a}
    wn-garbled  {wn abc}            {wn number}
    nfn-zero    {nfn 0}             {nfn count}
    nfp-garbled {nfp x}             {nfp count}
    l-short     {l 0.125}           {l Gat.a}
    unknown     {w 1.0}             {w unknown}
} {
    test inverter-limit-$name "inverter $arguments stops with its rule" -body {
        error_rule [list hantile::inverter_plan {*}$arguments]
    } -result $rule
}

foreach {name arguments rule} {
    wn-narrow   {stage 1 wn 0.145}                 {wn Act.a}
    wp-narrow   {stage 2 wp 0.145}                 {wp Act.a}
    ln-short    {stage 3 ln 0.125}                 {ln Gat.a}
    lp-short    {stage 1 lp 0.125}                 {lp Gat.a}
    ln-second   {stage 2 ln {0.13 0.125}}          {ln Gat.a}
    ln-first    {stage 2 ln {0.125 0.13}}          {ln Gat.a}
    ln-count    {stage 2 ln {0.13 0.13 0.13}}      {ln count}
    lp-count    {stage 3 lp {0.13 0.13}}           {lp count}
    wp-garbled  {stage 1 wp {}}                    {wp number}
} {
    test stage-limit-$name "stage $arguments stops with its rule" -body {
        error_rule [list hantile::tspc_stage_plan {*}$arguments]
    } -result $rule
}

foreach {script expected} {
    {hantile::inverter_plan wp 0.145}         {hantile::inverter: wp = 0.145 um * (Act.a)}
    {hantile::inverter_plan nfn 0}            {hantile::inverter: nfn = "0" *}
    {hantile::tspc_stage_plan stage 1 lp 0.125} {hantile::tspc_stage: lp = 0.125 um * (Gat.a)}
    {hantile::switch_plan kind tg nfp 0}      {hantile::switch: nfp = "0" *}
} {
    test column-message-[lindex $script 0]-[lindex $script end-1] "$script names the caller and its parameter" -body {
        catch $script message
        string match $expected $message
    } -result 1
}

# a width that is not a number, under the parameter that was given
foreach {script expected} {
    {hantile::mos_plan type nmos w abc}       {hantile::mos_array: w = "abc" is not a number in um (number)}
    {hantile::inverter_plan wn abc}           {hantile::inverter: wn = "abc" is not a number in um (number)}
    {hantile::inverter_plan wp abc}           {hantile::inverter: wp = "abc" is not a number in um (number)}
    {hantile::tspc_stage_plan stage 2 wn abc} {hantile::tspc_stage: wn = "abc" is not a number in um (number)}
    {hantile::tspc_stage_plan stage 1 wp abc} {hantile::tspc_stage: wp = "abc" is not a number in um (number)}
    {hantile::switch_plan kind tg wn abc}     {hantile::switch: wn = "abc" is not a number in um (number)}
    {hantile::switch_plan kind tg wp abc}     {hantile::switch: wp = "abc" is not a number in um (number)}
} {
    test width-number-[lindex $script 0]-[lindex $script end-1] "$script names its parameter and the number tag" -body {
        error_message $script
    } -result $expected
}

test stage-wrong "stage 4 does not exist" -body {
    error_rule {hantile::tspc_stage_plan stage 4}
} -result {stage count}

test iso-column-extension "the column's NWell extension is wider than pnp.band both ways" -body {
    set plan [hantile::iso_column_plan [hantile::inverter_plan]]
    set boxes [shapes_of $plan dnwell]
    set extension [lindex $boxes 1]
    list [expr {[hantile::width $extension] > [hantile::rule pnp.band]}] \
         [expr {[hantile::height $extension] > [hantile::rule pnp.band]}]
} -result {1 1}

test iso-column-space "a column's isolated well keeps the column's space" -body {
    error_rule {hantile::iso_column_plan [hantile::inverter_plan] space 0.6}
} -result {space column}

test isolated-column "a finished column ties VSS to the guard ring" -body {
    set plan [hantile::isolated_column_plan [hantile::tspc_stage_plan stage 2]]
    lsort [lsearch -all -inline -not [dict keys [dict get $plan terminals]] {*_*}]
} -result {clk in out sub vdd vnb vpb vss}

# MIM array
proc centroid {boxes} {
    set x 0
    set y 0
    foreach box $boxes {
        lassign [hantile::centre $box] cx cy
        set x [expr {$x + $cx}]
        set y [expr {$y + $cy}]
    }
    list [expr {$x / [llength $boxes]}] [expr {$y / [llength $boxes]}]
}

foreach {name arguments size c2} {
    u4 {unit 4.0}          5 8
    u2 {unit 2.0}          5 8
    r2 {unit 2.0 rings 2}  7 24
} {
    set plan [hantile::mim_array_plan {*}$arguments]
    set units [dict get $plan info units]

    test mim-$name-units "units of each kind" -body {
        list [llength [shapes_of $plan mimcap]] [llength [dict get $units c1]] \
            [llength [dict get $units c2]] [llength [dict get $units dummy]] [dict get $plan info ratio]
    } -result [list [expr {$size * $size}] 1 $c2 [expr {$size * $size - 1 - $c2}] $c2]

    test mim-$name-centroid "C1 and C2 share their centroid" -body {
        expr {[centroid [dict get $units c1]] eq [centroid [dict get $units c2]]}
    } -result 1

    test mim-$name-dummies "every C1 and C2 unit has four neighbours" -body {
        set pitch [expr {[hantile::width [lindex [dict get $units c1] 0]] + 2000}]
        set all [concat {*}[dict values $units]]
        set lonely 0
        foreach box [concat [dict get $units c1] [dict get $units c2]] {
            foreach {dx dy} {1 0 -1 0 0 1 0 -1} {
                if {[hantile::moved [expr {$dx * $pitch}] [expr {$dy * $pitch}] $box] ni $all} {incr lonely}
            }
        }
        set lonely
    } -result 0

    test mim-$name-plates "every MIM sits MIM.c inside its Metal5" -body {
        set bad 0
        foreach box [shapes_of $plan mimcap] {
            if {[hantile::grow $box [hantile::rule MIM.c]] ni [shapes_of $plan metal5]} {incr bad}
        }
        set bad
    } -result 0

    test mim-$name-links "no TopMetal1 joins units of two nets" -body {
        set bad 0
        foreach link [shapes_of $plan metal6] {
            set kinds {}
            dict for {kind boxes} $units {
                foreach box $boxes {
                    if {[overlaps $link $box]} {lappend kinds $kind}
                }
            }
            if {[llength [lsort -unique $kinds]] > 1} {incr bad}
        }
        set bad
    } -result 0

    test mim-$name-strips "C1 and C2 leave on TopMetal2 at least TM2.b apart" -body {
        lassign [shapes_of $plan metal7] up down
        expr {[lindex $up 1] - [lindex $down 3] >= [hantile::rule TM2.b]}
    } -result 1

    test mim-$name-grid "every coordinate on the 5 nm grid" -body {
        on_grid $plan
    } -result ok
}

foreach {name arguments rule} {
    unit-small   {unit 1.895}            {unit TV2.c}
    unit-words   {unit four}             {unit number}
    gap-small    {gap 1.635}             {gap TM1.b}
    gap-strips   {unit 1.9 gap 1.995}    {gap TM2.b}
    strap-thin   {strap 0.195}           {strap Mn.a}
    strap-wide   {unit 2.0 strap 2.005}  {strap Mn.a}
    rings-zero   {rings 0}               {rings count}
    unknown      {ratio 8}               {ratio unknown}
} {
    test mim-limit-$name "$arguments stops with its rule" -body {
        error_rule [list hantile::mim_array_plan {*}$arguments]
    } -result $rule
}

foreach {name arguments} {
    unit-least   {unit 1.9 gap 2.0}
    gap-least    {gap 1.64}
    strap-least  {strap 0.2}
} {
    test mim-limit-$name "$arguments is within the rules" -body {
        error_rule [list hantile::mim_array_plan {*}$arguments]
    } -result {no error}
}

# switches
test switch-n "an NMOS switch has a, b, gate and its body" -body {
    lsort [dict keys [dict get [hantile::switch_plan kind n] terminals]]
} -result {a b gate nbody}

test switch-tg "a transmission gate has both gates and both bodies" -body {
    lsort [dict keys [dict get [hantile::switch_plan kind tg] terminals]]
} -result {a b gate gate_b nbody pbody}

test switch-tg-links "the source link keeps Mn.b from the drain bars" -body {
    set plan [hantile::switch_plan kind tg nfn 2 nfp 2]
    set link [lrange [dict get $plan terminals a] 1 4]
    set bad {}
    foreach bar [shapes_of $plan metal2] {
        if {$bar ne $link && ![overlaps $bar $link] && [overlaps $bar [hantile::grow $link 205]]} {lappend bad $bar}
    }
    set bad
} -result {}

test switch-tg-grid "a transmission gate on the 5 nm grid" -body {
    on_grid [hantile::switch_plan kind tg wn 1.5 wp 2.5 nfn 3 nfp 2]
} -result ok

foreach {name arguments rule} {
    kind         {kind p}                {kind device}
    width-n      {kind n wn 0.145}       {wn Act.a}
    width-p      {kind tg wp 0.145}      {wp Act.a}
    width-both   {kind tg wn 0.145 wp 0.145} {wn Act.a}
    fingers-n    {kind n nfn 0}          {nfn count}
    fingers-p    {kind tg nfp 1.5}       {nfp count}
    length       {kind tg l 0.125}       {l Gat.a}
    garbled      {kind tg wp x}          {wp number}
} {
    test switch-limit-$name "$arguments stops with its rule" -body {
        error_rule [list hantile::switch_plan {*}$arguments]
    } -result $rule
}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "hantile: $passed passed, $failed failed"
exit [expr {$failed > 0}]
