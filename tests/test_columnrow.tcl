# Plans of hantile::column_row_plan, under plain tclsh

source [file join [file dirname [file normalize [info script]]] plans.tcl]

# limits
set two {{a inverter {}} {b inverter {}}}
set three {{a inverter {}} {b inverter {}} {c inverter {}}}
set four {{a inverter {}} {b inverter {}} {c inverter {}} {d inverter {}}}

foreach {name arguments rule} [list \
    columns-missing  {}                                          {columns count} \
    columns-empty    {columns {}}                                {columns count} \
    columns-short    {columns {{a inverter}}}                    {columns syntax} \
    columns-long     {columns {{a inverter {} x}}}               {columns syntax} \
    columns-twice    {columns {{a inverter {}} {a stage {}}}}    {columns name} \
    columns-kind     {columns {{a nand {}}}}                     {columns kind} \
    gap-narrow       [list columns $two gap 0.205]               {gap Mn.b} \
    gap-first        [list columns $three gap {0.205 0.21}]      {gap Mn.b} \
    gap-second       [list columns $three gap {0.21 0.205}]      {gap Mn.b} \
    gap-extra        [list columns $two gap {0.21 0.21}]         {gap count} \
    gap-fewer        [list columns $four gap {0.21 0.21}]        {gap count} \
    gap-empty        [list columns $two gap {}]                  {gap count} \
    gap-garbled      [list columns $two gap x]                   {gap number} \
    gap-off-grid     [list columns $two gap 0.2125]              {gap grid} \
    overhang-short   [list columns $two overhang 0.495]          {overhang Mn.b} \
    overhang-garbled [list columns $two overhang x]              {overhang number} \
    unknown          [list columns $two spacing 0.3]             {spacing unknown} \
    odd              [list columns]                              {arguments syntax} \
    inverter-wn      {columns {{a inverter {wn 0.145}}}}         {wn Act.a} \
    inverter-wp      {columns {{a inverter {}} {b inverter {wp 0.145}}}} {wp Act.a} \
    stage-wn         {columns {{a stage {stage 2 wn {1.0 0.145}}}}} {wn Act.a} \
    stage-number     {columns {{a stage {stage 4}}}}             {stage count} \
    column-odd       {columns {{a inverter {wn}}}}               {columns syntax}   \
    column-unknown   {columns {{a inverter {wx 1.0}}}}           {wx unknown} \
] {
    test row-limit-$name "$arguments stops with its rule" -body {
        error_rule [list hantile::column_row_plan {*}$arguments]
    } -result $rule
}

foreach {name arguments} [list \
    one              {columns {{a inverter {}}}} \
    gap-least        [list columns $two gap 0.21] \
    gaps-least       [list columns $three gap {0.21 0.25}] \
    gaps-reversed    [list columns $three gap {0.25 0.21}] \
    overhang-least   [list columns $two overhang 0.50] \
] {
    test row-limit-$name "$arguments is within the rules" -body {
        error_rule [list hantile::column_row_plan {*}$arguments]
    } -result {no error}
}

# a garbled list must still name its parameter
foreach {name arguments param} [list \
    columns-brace    [list columns "\{a inverter"]         columns \
    gap-brace        [list columns $two gap "\{0.21"]      gap \
] {
    test row-limit-$name "an unbalanced $param list stops with an error on $param" -body {
        lindex [error_rule [list hantile::column_row_plan {*}$arguments]] 0
    } -result $param
}

test row-limit-column-caller "a column's own error comes from the row" -body {
    string match "hantile::column_row: wn *" [error_message {hantile::column_row_plan columns {{a inverter {wn 0.145}}}}]
} -result 1

# The divider's columns and spaces, read from its layout script with the
# routes and the painting left out
proc divider_row {} {
    global root
    set child [interp create]
    $child eval [list lappend auto_path [file join $root hantile]]
    $child eval {
        package require hantile
        proc hantile::draw {plan} {return [hantile::result $plan]}
        proc hantile::place_pins {args} {}
        proc hantile::route_plan {plan args} {return $plan}
        rename hantile::column_row_plan hantile::column_row_plan_of_script
        proc hantile::column_row_plan {args} {
            set ::rowArguments $args
            return [hantile::column_row_plan_of_script {*}$args]
        }
    }
    $child eval [list source [file join $root cells tspc_div2 tspc_div2.tcl]]
    set arguments [$child eval {set ::rowArguments}]
    interp delete $child
    return $arguments
}

set divider [divider_row]
set narrow {narrow inverter {wn 0.30 wp 0.60}}
set wide {wide inverter {wn 1.00 wp 3.00 nfn 2 nfp 3}}
set rows [dict create \
    divider $divider \
    divider-reversed [list columns [lreverse [dict get $divider columns]] gap [lreverse [dict get $divider gap]]] \
    narrow-wide [list columns [list $narrow $wide]] \
    wide-narrow [list columns [list $wide $narrow] overhang 0.65] \
]

test row-divider-columns "the layout script gives seven columns" -body {
    lmap column [dict get $divider columns] {lindex $column 0}
} -result {clk1 clk2 s1 s2 s3 out1 out2}

dict for {name arguments} $rows {
    set plan [hantile::column_row_plan {*}$arguments]
    set columns [dict get $arguments columns]
    set names [lmap column $columns {lindex $column 0}]
    set gaps [expr {[dict exists $arguments gap] ? [dict get $arguments gap] : 0.21}]
    if {[llength $gaps] == 1} {
        set gaps [lrepeat [expr {[llength $columns] - 1}] $gaps]
    }
    set gaps [lmap value $gaps {expr {round($value * 1000)}}]
    set overhang [expr {round(1000 * ([dict exists $arguments overhang] ? [dict get $arguments overhang] : 0.5))}]
    set vss [lrange [dict get $plan terminals vss] 1 4]
    set vdd [lrange [dict get $plan terminals vdd] 1 4]
    set shapes [dict get $plan shapes]
    set nets [nets $shapes]

    test row-$name-grid "every shape on the 5 nm grid" -body {
        on_grid $plan
    } -result ok

    test row-$name-vss "every column's vss terminal touches the VSS rail" -body {
        set bad {}
        foreach column $names {
            set terminal [dict get $plan terminals ${column}_vss]
            if {[lindex $terminal 0] ne "metal1" || ![touching [lrange $terminal 1 4] $vss]} {
                lappend bad $column
            }
        }
        set bad
    } -result {}

    test row-$name-vdd "every column's vdd terminal touches the VDD rail" -body {
        set bad {}
        foreach column $names {
            set terminal [dict get $plan terminals ${column}_vdd]
            if {[lindex $terminal 0] ne "metal1" || ![touching [lrange $terminal 1 4] $vdd]} {
                lappend bad $column
            }
        }
        set bad
    } -result {}

    # supplies and bodies on their own nets
    test row-$name-nets "VSS, VDD, VNB and VPB are four nets, each column's vss and vdd on its own and no other terminal on any" -body {
        set supplies {}
        foreach terminal {vss vdd vnb vpb} {
            dict set supplies $terminal [net_of $shapes $nets [dict get $plan terminals $terminal]]
        }
        set bad {}
        if {[llength [lsort -unique [dict values $supplies]]] != 4 || -1 in [dict values $supplies]} {
            lappend bad $supplies
        }
        dict for {terminal box} [dict get $plan terminals] {
            if {![regexp {^([a-z0-9]+)_(.*)$} $terminal - column role] || $column ni $names} {
                continue
            }
            set net [net_of $shapes $nets $box]
            dict for {supply value} $supplies {
                if {($net == $value) != ($supply eq $role)} {
                    lappend bad [list $terminal $supply]
                }
            }
        }
        set bad
    } -result {}

    test row-$name-sub "the VSS rail is tied to the guard ring" -body {
        expr {[net_of $shapes $nets [dict get $plan terminals vss]] == [net_of $shapes $nets [dict get $plan terminals sub]]}
    } -result 1

    test row-$name-rail-space "metal1 of other nets keeps M1.b from both rails" -body {
        set bad {}
        foreach rail [list $vss $vdd] {
            set own [net_of $shapes $nets [list metal1 {*}$rail]]
            foreach shape $shapes net $nets {
                set box [lrange $shape 1 4]
                if {"metal1" in [conductors_of [lindex $shape 0]] && $net != $own
                        && [gap $box $rail] < [hantile::rule M1.b]} {
                    lappend bad $shape
                }
            }
        }
        set bad
    } -result {}

    test row-$name-ties "two Metal2 ties, each with a via1 on the VSS rail and one on the guard ring" -body {
        set ring [lrange [dict get $plan terminals guard_ring_bottom] 1 4]
        set vias [shapes_of $plan via1]
        set ties 0
        foreach link [shapes_of $plan metal2] {
            set top 0
            set bottom 0
            foreach via $vias {
                if {[inside $via $link] && [inside $via $vss]} {incr top}
                if {[inside $via $link] && [inside $via $ring]} {incr bottom}
            }
            if {$top && $bottom} {incr ties}
        }
        set ties
    } -result 2

    test row-$name-ties-space "the ties keep Mn.b from every other Metal2" -body {
        set ring [lrange [dict get $plan terminals guard_ring_bottom] 1 4]
        set links [shapes_of $plan metal2]
        set ties [lmap link $links {expr {[overlaps $link $vss] && [overlaps $link $ring] ? $link : [continue]}}]
        set bad {}
        foreach tie $ties {
            foreach link $links {
                if {$link ne $tie && [gap $tie $link] < [hantile::rule Mn.b]} {
                    lappend bad [list $tie $link]
                }
            }
        }
        list [llength $ties] $bad
    } -result {2 {}}

    test row-$name-ptop "one PMOS Activ a column, all with their top at ptop" -body {
        set tops [lmap polygon [groups [shapes_of $plan pdiff]] {lindex [hantile::union $polygon] 3}]
        list [llength $tops] [lsort -unique $tops]
    } -result [list [llength $columns] [lindex [dict get $plan info pmos] 3]]

    # Columns found from their non-well shapes between the rails, as runs
    # along x; the rails themselves are left out
    test row-$name-gaps "neighbouring columns keep their gap" -body {
        lassign $vss left bottom right
        set zone [list [expr {$left + $overhang}] $bottom [expr {$right - $overhang}] [lindex $vdd 3]]
        set spans {}
        foreach shape $shapes {
            set box [lrange $shape 1 4]
            if {[lindex $shape 0] in {nwell pwell dnwell} || $box eq $vss || $box eq $vdd || ![overlaps $box $zone]} {
                continue
            }
            lappend spans [list [lindex $box 0] [lindex $box 2]]
        }
        set runs {}
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span x1 x2
            if {[llength $runs] && $x1 <= [lindex $runs end 1]} {
                lset runs end 1 [expr {max($x2, [lindex $runs end 1])}]
            } else {
                lappend runs [list $x1 $x2]
            }
        }
        set bad {}
        foreach first [lrange $runs 0 end-1] second [lrange $runs 1 end] wanted $gaps {
            if {$wanted eq {} || [lindex $second 0] - [lindex $first 1] < $wanted} {
                lappend bad [list $first $second $wanted]
            }
        }
        list [llength $runs] $bad
    } -result [list [llength $columns] {}]

    test row-$name-pwell "the p-well holds every NMOS Activ and ptap nmosi.c inside its edge" -body {
        set well [lrange [dict get $plan terminals well_well] 1 4]
        set bad {}
        foreach box [shapes_of $plan ndiff] {
            if {![inside $box $well [hantile::rule nmosi.c]]} {lappend bad [list ndiff $box]}
        }
        foreach box [shapes_of $plan psd] {
            if {[overlaps $box $well] && ![inside $box $well [hantile::rule nmosi.c]]} {lappend bad [list psd $box]}
        }
        set bad
    } -result {}

    test row-$name-nwell-space "every NMOS Activ keeps nmosi.c from every NWell shape" -body {
        set bad {}
        foreach box [shapes_of $plan ndiff] {
            foreach well [shapes_of $plan nwell] {
                if {[gap $box $well] < [hantile::rule nmosi.c]} {lappend bad [list $box $well]}
            }
        }
        set bad
    } -result {}

    test row-$name-guard "the guard ring keeps NBL.f outside every nBuLay shape" -body {
        set strips {}
        foreach side {bottom top left right} {
            set metal [lrange [dict get $plan terminals guard_ring_$side] 1 4]
            foreach box [shapes_of $plan psd] {
                set long [expr {$side in {bottom top} ? [hantile::width $box] > [hantile::height $box]
                    : [hantile::height $box] > [hantile::width $box]}]
                if {$long && [overlaps $box $metal]} {dict set strips $side $box}
            }
        }
        set bad {}
        foreach layer [shapes_of $plan dnwell] {
            foreach box [dict values $strips] {
                if {[gap $layer $box] < [hantile::rule NBL.f]} {lappend bad [list $layer $box]}
            }
        }
        set hole [list [lindex [dict get $strips left] 2] [lindex [dict get $strips bottom] 3] \
            [lindex [dict get $strips right] 0] [lindex [dict get $strips top] 1]]
        foreach layer [shapes_of $plan dnwell] {
            if {![inside $layer $hole]} {lappend bad [list outside $layer]}
        }
        list [lsort [dict keys $strips]] $bad
    } -result {{bottom left right top} {}}

    test row-$name-nwell "the NWell is one piece, holding every PMOS Activ NW.c inside" -body {
        set wells [shapes_of $plan nwell]
        set bad {}
        foreach box [shapes_of $plan pdiff] {
            if {![covered [hantile::grow $box [hantile::rule NW.c]] $wells]} {lappend bad $box}
        }
        list [llength [groups $wells]] $bad
    } -result {1 {}}

    test row-$name-ring-well "the ring's ntaps and the strap above VDD sit NW.e inside that NWell" -body {
        set wells [shapes_of $plan nwell]
        set bad {}
        foreach box [shapes_of $plan nsd] {
            if {![covered [hantile::grow $box [hantile::rule NW.e]] $wells]} {lappend bad $box}
        }
        set bad
    } -result {}

    test row-$name-bbox "the bbox is the extent of every shape" -body {
        expr {[dict get $plan bbox] eq [hantile::union [lmap shape $shapes {lrange $shape 1 4}]]}
    } -result 1
}

# the common height follows the tallest column whichever side it is on
test row-order "narrow-wide and wide-narrow share ptop and the VDD rail's height" -body {
    set first [hantile::column_row_plan {*}[dict get $rows narrow-wide]]
    set second [hantile::column_row_plan {*}[dict get $rows wide-narrow]]
    set heights [lmap plan [list $first $second] {lmap index {2 4} {lindex [dict get $plan terminals vdd] $index}}]
    list [expr {[lindex [dict get $first info pmos] 3] == [lindex [dict get $second info pmos] 3]}] [lsort -unique $heights]
} -result [list 1 [list [lmap index {2 4} {lindex [dict get [hantile::column_row_plan {*}[dict get $rows narrow-wide]] terminals vdd] $index}]]]

# hantile::place moves a plan with shift, so a row must survive it
test row-shift "a shifted row moves its bbox, rails and ptop" -body {
    set plan [hantile::column_row_plan {*}[dict get $rows narrow-wide]]
    set moved [hantile::shift $plan 1000 500]
    list [expr {[dict get $moved bbox] eq [hantile::moved 1000 500 [dict get $plan bbox]]}] \
        [expr {[lrange [dict get $moved terminals vss] 1 4] eq [hantile::moved 1000 500 [lrange [dict get $plan terminals vss] 1 4]]}] \
        [expr {[lindex [dict get $moved info pmos] 3] - [lindex [dict get $plan info pmos] 3]}]
} -result {1 1 500}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "columnrow: $passed passed, $failed failed"
exit [expr {$failed > 0}]
