# Plans of hantile::via_stack, under plain tclsh

source [file join [file dirname [file normalize [info script]]] plans.tcl]

proc types_of {plan} {
    lsort -unique [lmap shape [dict get $plan shapes] {lindex $shape 0}]
}

proc landing {plan metal} {
    lrange [dict get $plan terminals $metal] 1 4
}

# least distance from a cut to the edges of a box around it
proc enclosure {cut box} {
    lassign $cut cx1 cy1 cx2 cy2
    lassign $box bx1 by1 bx2 by2
    expr {min($cx1 - $bx1, $cy1 - $by1, $bx2 - $cx2, $by2 - $cy2)}
}

# rules of each via: cut size, space, large-array space, below, above
set viaRules {
    via1 {V1.a  V1.b  V1.b1 V1.c1 Mn.c1 metal1 metal2}
    via2 {Vn.a  Vn.b  Vn.b1 Vn.c1 Mn.c1 metal2 metal3}
    via3 {Vn.a  Vn.b  Vn.b1 Vn.c1 Mn.c1 metal3 metal4}
    via4 {Vn.a  Vn.b  Vn.b1 Vn.c1 Mn.c1 metal4 metal5}
    via5 {TV1.a TV1.b TV1.b TV1.c TV1.d metal5 metal6}
    via6 {TV2.a TV2.b TV2.b TV2.c TV2.d metal6 metal7}
}
set metalRules {
    metal1 {M1.a  M1.d}
    metal2 {Mn.a  Mn.d}
    metal3 {Mn.a  Mn.d}
    metal4 {Mn.a  Mn.d}
    metal5 {Mn.a  Mn.d}
    metal6 {TM1.a {}}
    metal7 {TM2.a {}}
}

# least enclosure of each cut by the metal below and above, as
# {rule least} pairs, one for each rule that the plan uses
proc enclosures {plan} {
    global viaRules
    set least [dict create]
    foreach {type rules} $viaRules {
        lassign $rules size space large below above low high
        foreach area [shapes_of $plan $type] {
            foreach cut [hantile::via_cuts $type $area] {
                foreach rule [list $below $above] metal [list $low $high] {
                    set key $rule/$metal
                    set value [enclosure $cut [landing $plan $metal]]
                    if {![dict exists $least $key] || $value < [dict get $least $key]} {
                        dict set least $key $value
                    }
                }
            }
        }
    }
    return $least
}

# rules the plan falls short of, with the value found
proc enclosure_faults {plan} {
    set faults {}
    dict for {key value} [enclosures $plan] {
        set rule [lindex [split $key /] 0]
        if {$value < [hantile::rule $rule]} {
            lappend faults $key $value
        }
    }
    return $faults
}

proc landing_faults {plan} {
    global metalRules
    set faults {}
    dict for {metal box} [dict get $plan terminals] {
        lassign [dict get $metalRules $metal] width area
        set narrow [expr {min([hantile::width [lrange $box 1 4]], [hantile::height [lrange $box 1 4]])}]
        if {$narrow < [hantile::rule $width]} {
            lappend faults $width $metal
        }
        if {$area ne {} && [hantile::width [lrange $box 1 4]] * [hantile::height [lrange $box 1 4]] < [hantile::rule_area $area]} {
            lappend faults $area $metal
        }
    }
    return $faults
}

# pairs of cuts of one via closer than its space
proc space_faults {plan} {
    global viaRules
    set faults {}
    foreach {type rules} $viaRules {
        lassign $rules size space large
        foreach area [shapes_of $plan $type] {
            set cuts [hantile::via_cuts $type $area]
            foreach a $cuts {
                foreach b $cuts {
                    if {$a eq $b} {
                        continue
                    }
                    lassign $a ax1 ay1 ax2 ay2
                    lassign $b bx1 by1 bx2 by2
                    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
                    set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
                    if {max($dx, $dy) < [hantile::rule $space]} {
                        lappend faults $type
                    }
                }
            }
        }
    }
    lsort -unique $faults
}

# each stack, checked alike
foreach {name arguments} {
    full        {}
    full-2x2    {cuts {2 2}}
    m2-m3       {from metal2 to metal3}
    m1-m2-3x1   {from metal1 to metal2 cuts {3 1}}
    m1-m2-1x3   {from metal1 to metal2 cuts {1 3}}
    m1-m6-4x4   {from metal1 to metal6 cuts {4 4}}
    m2-m7-4x3   {from metal2 to metal7 cuts {4 3} at {1.005 -2.5}}
    m5-m6       {from metal5 to metal6}
    m6-m7       {from metal6 to metal7 at {-0.005 0.005}}
} {
    set plan [hantile::via_stack_plan {*}$arguments]

    test via-$name-landings "every landing meets its width and area" -body {
        landing_faults $plan
    } -result {}

    test via-$name-enclosure "every cut is enclosed as its rules ask" -body {
        enclosure_faults $plan
    } -result {}

    test via-$name-space "cuts of one via keep their space" -body {
        space_faults $plan
    } -result {}

    test via-$name-grid "every coordinate on the 5 nm grid" -body {
        on_grid $plan
    } -result ok

    test via-$name-bbox "bbox is the extent of every shape" -body {
        expr {[dict get $plan bbox] eq [hantile::plan_bbox $plan]}
    } -result 1

    test via-$name-terminals "one terminal a level, on its own layer and the landing there" -body {
        set bad {}
        dict for {metal terminal} [dict get $plan terminals] {
            if {[lindex $terminal 0] ne $metal || [shapes_of $plan $metal] ne [list [lrange $terminal 1 4]]} {
                lappend bad $metal
            }
        }
        set bad
    } -result {}

    test via-$name-cuts "each lower via has columns by rows cuts, each top via one" -body {
        lassign [dict get $plan info cuts] columns rows
        set bad {}
        foreach type {via1 via2 via3 via4 via5 via6} {
            foreach area [shapes_of $plan $type] {
                set want [expr {$type in {via5 via6} ? 1 : $columns * $rows}]
                if {[llength [hantile::via_cuts $type $area]] != $want} {
                    lappend bad $type
                }
            }
        }
        set bad
    } -result {}
}

# levels
test via-levels-full "from metal1 to metal7 draws every metal and via once" -body {
    set plan [hantile::via_stack_plan from metal1 to metal7]
    list [types_of $plan] [lsort [dict keys [dict get $plan terminals]]]
} -result {{metal1 metal2 metal3 metal4 metal5 metal6 metal7 via1 via2 via3 via4 via5 via6} {metal1 metal2 metal3 metal4 metal5 metal6 metal7}}

test via-levels-m2-m3 "from metal2 to metal3 draws those two and via2" -body {
    set plan [hantile::via_stack_plan from metal2 to metal3]
    list [types_of $plan] [lsort [dict keys [dict get $plan terminals]]]
} -result {{metal2 metal3 via2} {metal2 metal3}}

test via-centred "every shape is centred on the point" -body {
    set plan [hantile::via_stack_plan at {1.005 -2.5} cuts {3 2}]
    lsort -unique [lmap shape [dict get $plan shapes] {
        lassign $shape type x1 y1 x2 y2
        list [expr {$x1 + $x2}] [expr {$y1 + $y2}]
    }]
} -result {{2010 -5000}}

# enclosures exactly at the rule
test via-at-rule-2x2 "with 2 by 2 cuts, Metal1 to Metal5 sit at 0.05 um from the lower cuts and TopMetal1 at TV2.c" -body {
    set found [enclosures [hantile::via_stack_plan cuts {2 2}]]
    lmap key {V1.c1/metal1 Mn.c1/metal2 Vn.c1/metal4 Mn.c1/metal5 TV1.c/metal5 TV2.c/metal6} {
        expr {[dict get $found $key] - [hantile::rule [lindex [split $key /] 0]]}
    }
} -result {0 0 0 0 40 0}

test via-at-rule-1x1 "with one cut, Metal5 encloses TopVia1 by exactly TV1.c" -body {
    set found [enclosures [hantile::via_stack_plan]]
    expr {[dict get $found TV1.c/metal5] - [hantile::rule TV1.c]}
} -result 0

# largest need wins, in both orders
test via-metal5-via4 "Metal5 follows Via4 where its 2 by 2 array needs more than TopVia1" -body {
    hantile::width [landing [hantile::via_stack_plan cuts {2 2}] metal5]
} -result 700

test via-metal5-topvia1 "Metal5 follows TopVia1 where a single Via4 needs less" -body {
    hantile::width [landing [hantile::via_stack_plan] metal5]
} -result 620

test via-topmetal1-tv2 "TopMetal1 under a TopVia2 is TV2.a + 2 TV2.c wide" -body {
    hantile::width [landing [hantile::via_stack_plan to metal7] metal6]
} -result 1900

test via-topmetal1-width "TopMetal1 at the top of the stack is TM1.a wide" -body {
    hantile::width [landing [hantile::via_stack_plan to metal6] metal6]
} -result 1640

test via-topmetal2-width "TopMetal2 is TM2.a wide, more than its enclosure asks" -body {
    hantile::width [landing [hantile::via_stack_plan from metal6] metal7]
} -result 2000

test via-area-metal1 "a single-cut Metal1 landing grows to the 0.30 um that M1.d asks" -body {
    set box [landing [hantile::via_stack_plan to metal2] metal1]
    list [hantile::width $box] [hantile::height $box]
} -result {300 300}

test via-area-metaln "a single-cut Metal2 to Metal4 landing grows to 0.38 um for Mn.d" -body {
    set plan [hantile::via_stack_plan to metal5]
    lmap metal {metal2 metal3 metal4} {hantile::width [landing $plan $metal]}
} -result {380 380 380}

test via-area-long "a 3 by 1 array needs no growth for area" -body {
    set box [landing [hantile::via_stack_plan to metal2 cuts {3 1}] metal1]
    list [hantile::width $box] [hantile::height $box]
} -result {1110 290}

test via-area-both-orders "1 by 3 is 3 by 1 turned" -body {
    set box [landing [hantile::via_stack_plan to metal2 cuts {1 3}] metal1]
    list [hantile::width $box] [hantile::height $box]
} -result {290 1110}

# cut space in large arrays
foreach {cuts pitch} {
    {3 3} 410
    {4 3} 410
    {3 4} 410
    {4 4} 480
} {
    test via-pitch-[join $cuts x] "cuts $cuts sit at a pitch of $pitch nm" -body {
        set plan [hantile::via_stack_plan from metal2 to metal3 cuts $cuts]
        set cuts [lsort -integer -unique [lmap cut [hantile::via_cuts via2 [lindex [shapes_of $plan via2] 0]] {lindex $cut 0}]]
        expr {[lindex $cuts 1] - [lindex $cuts 0]}
    } -result $pitch
}

test via-cuts-fit "each contact area holds its cuts with no slack" -body {
    set plan [hantile::via_stack_plan cuts {4 4}]
    set bad {}
    foreach type {via1 via2 via3 via4 via5 via6} {
        set area [lindex [shapes_of $plan $type] 0]
        set cuts [hantile::via_cuts $type $area]
        set border [dict get $::hantile::via::border $type]
        if {[hantile::grow [hantile::union $cuts] $border] ne $area} {
            lappend bad $type
        }
    }
    set bad
} -result {}

# limits
foreach {name arguments result} {
    to-above        {from metal2 to metal3}       {no error}
    to-equal        {from metal3 to metal3}       {to order}
    to-below        {from metal4 to metal2}       {to order}
    to-metal1       {to metal1}                   {to layer}
    to-unknown      {to metal8}                   {to layer}
    from-metal7     {from metal7}                 {from layer}
    from-unknown    {from poly}                   {from layer}
    from-garbled    {from "\{metal1"}             {from layer}
    at-grid         {at {0.005 -0.005}}           {no error}
    at-off-grid     {at {0.0025 0}}               {at grid}
    at-off-grid-y   {at {0 1.0025}}               {at grid}
    at-one          {at 1.0}                      {at syntax}
    at-garbled      {at "\{1 2"}                  {at syntax}
    at-text         {at {x 0}}                    {at number}
    cuts-one        {cuts {1 1}}                  {no error}
    cuts-zero       {cuts {0 1}}                  {cuts count}
    cuts-zero-rows  {cuts {1 0}}                  {cuts count}
    cuts-negative   {cuts {-1 2}}                 {cuts count}
    cuts-fraction   {cuts {1.5 1}}                {cuts count}
    cuts-text       {cuts x}                      {cuts count}
    cuts-single     {cuts 2}                      {cuts count}
    cuts-three      {cuts {1 1 1}}                {cuts count}
    cuts-garbled    {cuts "\{1 2"}                {cuts count}
    cuts-empty      {cuts {}}                     {cuts count}
    unknown         {layer metal3}                {layer unknown}
    odd             {from}                        {arguments syntax}
} {
    test via-limit-$name "$arguments gives $result" -body {
        error_rule [list hantile::via_stack_plan {*}$arguments]
    } -result $result
}

test via-message "the message names the parameter" -body {
    catch {hantile::via_stack_plan from metal3 to metal2} message
    set message
} -result {hantile::via_stack: to = metal2 must lie above from = metal3}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "via: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
