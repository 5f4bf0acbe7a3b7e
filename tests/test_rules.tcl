# Rule values of hantile/rules.tcl against the kit's KLayout rule tables, under plain tclsh

package require tcltest 2
package require json
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases rules]
set work [file join $root build rules]
file mkdir $work

# the kit where it is installed, without which nothing here can run
proc pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit's rule tables cannot be read"
    }
    return $::env(PDK_ROOT)
}

if {[catch pdk_root pdkRoot]} {
    puts stderr "rules-tests: $pdkRoot"
    puts "rules-tests: 0 passed, 1 failed"
    exit 1
}

# our name, kit key, unit, and the tables that hold the key when not both
set kitNames {
    grid       {grid     um}
    NW.a       {NW_a     um}
    NW.c       {NW_c     um}
    NW.d       {NW_d     um}
    NW.e       {NW_e     um}
    NW.f       {NW_f     um}
    NBL.a      {NBL_a    um}
    NBL.f      {NBL_f    um}
    Act.a      {Act_a    um}
    Act.b      {Act_b    um}
    Act.c      {Act_c    um}
    Act.d      {Act_d    um2}
    Gat.a      {Gat_a    um}
    Gat.b      {Gat_b    um}
    Gat.c      {Gat_c    um}
    Gat.d      {Gat_d    um}
    pSD.c      {pSD_c    um}
    pSD.c1     {pSD_c1   um}
    pSD.d      {pSD_d    um}
    pSD.j      {pSD_j    um}
    pSD.k      {pSD_k    um2}
    Cnt.a      {Cnt_a    um}
    Cnt.b      {Cnt_b    um}
    Cnt.c      {Cnt_c    um}
    Cnt.d      {Cnt_d    um}
    Cnt.e      {Cnt_e    um}
    Cnt.f      {Cnt_f    um}
    M1.a       {M1_a     um}
    M1.b       {M1_b     um}
    M1.c1      {M1_c1    um}
    M1.d       {M1_d     um2}
    M1.e.width {M1_e_w   um}
    Mn.a       {Mn_a     um}
    Mn.b       {Mn_b     um}
    Mn.c1      {Mn_c1    um   techParams}
    Mn.d       {Mn_d     um2}
    V1.a       {V1_a     um}
    V1.b       {V1_b     um}
    V1.b1      {V1_b1    um}
    V1.c1      {V1_c1    um}
    Vn.a       {Vn_a     um}
    Vn.b       {Vn_b     um}
    Vn.b1      {Vn_b1    um}
    Vn.c1      {Vn_c1    um}
    TV1.a      {TV1_a    um}
    TV1.b      {TV1_b    um}
    TV1.c      {TV1_c    um}
    TV1.d      {TV1_d    um}
    nmosi.b    {nmosi_b  um}
    nmosi.c    {nmosi_c  um}
    nmosi.d    {nmosi_d  um}
    MIM.a      {Mim_a    um}
    MIM.b      {Mim_b    um}
    MIM.c      {Mim_c    um}
    MIM.d      {Mim_d    um}
    MIM.f      {Mim_f    um2}
    TM1.a      {TM1_a    um}
    TM1.b      {TM1_b    um}
    TV2.a      {TV2_a    um}
    TV2.b      {TV2_b    um}
    TV2.c      {TV2_c    um}
    TV2.d      {TV2_d    um}
    TM2.a      {TM2_a    um}
    TM2.b      {TM2_b    um}
}

# entries the kit tables do not hold
set noCounterpart {
    pnp.band "not a rule of the document but a width read off the pnpMPA recognition in the kit's Magic cifinput, which neither KLayout table holds"
}

set kitTech SG13G2
set kitTables {drc_rules techParams}

# kit files
proc kit_files {kit} {
    set klayout [file join $kit libs.tech klayout]
    return [list \
        [file join $klayout tech drc rule_decks sg13g2_tech_default.json] \
        [file join $klayout python sg13g2_pycell_lib sg13g2_tech.json]]
}

proc case_files {name} {
    global cases
    return [list \
        [file join $cases $name sg13g2_tech_default.json] \
        [file join $cases $name sg13g2_tech.json]]
}

# The tcllib parser stops at the end of the first value and keeps the last of
# two equal keys, so trailing text and repeated keys are caught here first.
proc read_table {path top} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    if {![json::validate $text] || [catch {json::many-json2dict $text} documents]
            || [llength $documents] != 1} {
        error "$path is not one JSON document"
    }

    set seen {}
    foreach {match key} [regexp -all -inline {"([^"\\]*)"\s*:} $text] {
        if {[dict exists $seen $key]} {
            error "$path holds the key $key twice"
        }
        dict set seen $key 1
    }

    set document [lindex $documents 0]
    if {[catch {dict exists $document $top} found] || !$found} {
        error "$path has no $top table"
    }
    set table [dict get $document $top]
    if {[catch {dict size $table}]} {
        error "$path: $top is not an object"
    }
    return $table
}

proc load_kit {drcPath techPath} {
    global kitTech
    set tables [dict create \
        drc_rules  [read_table $drcPath drc_rules] \
        techParams [read_table $techPath techParams]]
    set tech [dict get $tables techParams]
    if {![dict exists $tech techName]} {
        error "$techPath names no technology"
    }
    if {[dict get $tech techName] ne $kitTech} {
        error "$techPath is for [dict get $tech techName], not $kitTech"
    }
    return $tables
}

# each rules file in a child interpreter
proc rules_from {path} {
    set child [interp create]
    try {
        $child eval [list source $path]
        return [$child eval {set ::hantile::rules::values}]
    } finally {
        interp delete $child
    }
}

proc retyped {name value} {
    global root work
    set channel [open [file join $root hantile rules.tcl]]
    set text [read $channel]
    close $channel

    set pattern "(\n\[ \t\]+[string map {. \\.} $name]\[ \t\]+)\[0-9.\]+"
    if {[regsub -all $pattern $text "\\1$value" text] != 1} {
        error "rules.tcl has no single line for $name"
    }

    set path [file join $work "[string map {. _} $name]-$value.tcl"]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return [rules_from $path]
}

proc is_number {value} {
    regexp {^[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value
}

# comparison
# Each rule of ours gives one row {name status detail}, where status is match,
# listed or fail. Values must be equal as numbers, with no tolerance.
proc compare_rules {values tables} {
    global kitNames noCounterpart kitTables
    set rows {}
    dict for {name ours} $values {
        set mapped [dict exists $kitNames $name]
        set listed [dict exists $noCounterpart $name]
        if {$mapped && $listed} {
            lappend rows [list $name fail "both mapped and listed"]
            continue
        }
        if {$listed} {
            set reason [string trim [dict get $noCounterpart $name]]
            if {$reason eq ""} {
                lappend rows [list $name fail "listed without a reason"]
            } else {
                lappend rows [list $name listed $reason]
            }
            continue
        }
        if {!$mapped} {
            lappend rows [list $name fail "no kit key and no listed reason"]
            continue
        }

        lassign [dict get $kitNames $name] key unit holders
        if {$holders eq {}} {
            set holders $kitTables
        }
        set problems {}
        if {![is_number $ours]} {
            lappend problems "our value '$ours' is not a number"
        }
        set found {}
        foreach table $holders {
            if {![dict exists $tables $table] || ![dict exists [dict get $tables $table] $key]} {
                lappend problems "$table lacks $key"
                continue
            }
            set theirs [dict get $tables $table $key]
            if {![is_number $theirs]} {
                lappend problems "$table $key is '$theirs'"
                continue
            }
            dict set found $table $theirs
        }

        if {[dict size $found] == 2} {
            lassign [dict values $found] first second
            if {double($first) != double($second)} {
                lappend problems "drc_rules $key $first and techParams $key $second disagree"
            }
        }
        if {[is_number $ours]} {
            dict for {table theirs} $found {
                if {double($theirs) != double($ours)} {
                    lappend problems "ours $ours $unit, $table $key $theirs $unit"
                }
            }
        }

        if {[llength $problems]} {
            lappend rows [list $name fail [join $problems "; "]]
        } else {
            lappend rows [list $name match "$key $ours $unit"]
        }
    }
    return $rows
}

proc failures {rows} {
    set names {}
    foreach row $rows {
        if {[lindex $row 1] eq "fail"} {
            lappend names [lindex $row 0]
        }
    }
    return $names
}

proc load_error {paths} {
    if {[catch {load_kit {*}$paths} message]} {
        return $message
    }
    return loaded
}

# kit and our rules
set kitRoot [file join $pdkRoot ihp-sg13g2]
if {[catch {load_kit {*}[kit_files $kitRoot]} kit]} {
    set kitProblem $kit
    set kit {}
} else {
    set kitProblem ""
}
if {[catch {rules_from [file join $root hantile rules.tcl]} ours]} {
    set rulesProblem $ours
    set ours {}
} else {
    set rulesProblem ""
}

set rows [compare_rules $ours $kit]
puts "rules.tcl against $kitRoot"
foreach row $rows {
    lassign $row name status detail
    puts [format "  %-10s %-6s %s" $name $status $detail]
}
foreach name [dict keys $kitNames] {
    if {![dict exists $ours $name]} {
        puts [format "  %-10s %-6s %s" $name unused "mapped to [lindex [dict get $kitNames $name] 0], not in rules.tcl"]
    }
}

test rules-kit-read "the kit's two rule tables are read" -body {
    set kitProblem
} -result ""

test rules-read "hantile/rules.tcl is read" -body {
    set rulesProblem
} -result ""

test rules-kit "every rule of ours matches the kit or is listed" -body {
    failures $rows
} -result {}

test rules-kit-all "every rule of ours has a row" -body {
    expr {[llength $rows] == [dict size $ours] && [dict size $ours] > 0}
} -result 1

test rules-listed-reasons "listed entries carry a reason and no kit key" -body {
    set bad {}
    dict for {name reason} $noCounterpart {
        if {[string trim $reason] eq "" || [dict exists $kitNames $name]} {
            lappend bad $name
        }
    }
    set bad
} -result {}

# mistyped copies of rules.tcl
foreach {name value} {
    Mn.b       0.12
    NW.a       0.625
    NW.a       0.615
    Mn.d       0.145
    Mn.d       0.143
    Mn.c1      0.055
    Mn.c1      0.045
    TV1.c      0.01
    Vn.b1      0.22
    MIM.f      1.3001
    M1.e.width 0.03
    grid       0.001
    Act.a      0.15x
} {
    test rules-typo-$name-$value "$name typed as $value fails alone" -body {
        failures [compare_rules [retyped $name $value] $kit]
    } -result $name
}

test rules-typo-same "the copy with the value unchanged matches" -body {
    failures [compare_rules [retyped Mn.b 0.21] $kit]
} -result {}

test rules-one-table "a rule mapped to one table fails where that table lacks the key" -body {
    failures [compare_rules {Mn.c1 0.05 M1.b 0.18} [load_kit {*}[case_files good]]]
} -result Mn.c1

test rules-unmapped "a rule with no kit key and no reason fails" -body {
    failures [compare_rules [dict merge $ours {Foo.z 1.0}] $kit]
} -result Foo.z

test rules-both "a rule both mapped and listed fails" -body {
    set saved $noCounterpart
    dict set noCounterpart Mn.b "made-up reason"
    try {
        failures [compare_rules $ours $kit]
    } finally {
        set noCounterpart $saved
    }
} -result Mn.b

test rules-blank-reason "a listed rule with a blank reason fails" -body {
    set saved $noCounterpart
    dict set noCounterpart pnp.band "  "
    try {
        failures [compare_rules $ours $kit]
    } finally {
        set noCounterpart $saved
    }
} -result pnp.band

# made-up kit tables
set small {grid 0.005 M1.a 0.16 M1.b 0.18 M1.e.width 0.30 Mn.d 0.144 pnp.band 2.28}

test rules-case-good "the made-up tables match the small rule set" -body {
    failures [compare_rules $small [load_kit {*}[case_files good]]]
} -result {}

foreach {case message} {
    missing   "cannot read */missing/sg13g2_tech_default.json"
    garbled   "*/garbled/sg13g2_tech_default.json is not one JSON document"
    trailing  "*/trailing/sg13g2_tech_default.json is not one JSON document"
    junk      "*/junk/sg13g2_tech_default.json is not one JSON document"
    notable   "*/notable/sg13g2_tech_default.json has no drc_rules table"
    duplicate "*/duplicate/sg13g2_tech_default.json holds the key M1_b twice"
    nokit     "*/nokit/sg13g2_tech.json is for nokit, not SG13G2"
    unnamed   "*/unnamed/sg13g2_tech.json names no technology"
} {
    test rules-case-$case "$case kit files are refused" -body {
        load_error [case_files $case]
    } -match glob -result $message
}

test rules-case-nokit-root "a kit folder named nokit is refused" -body {
    load_error [kit_files [file join $pdkRoot nokit]]
} -match glob -result "cannot read */nokit/libs.tech/*"

test rules-no-pdk-root "without PDK_ROOT the kit is not looked for elsewhere" -setup {
    set saved $::env(PDK_ROOT)
} -body {
    set found {}
    foreach value {unset {} nokit} {
        if {$value eq "unset"} {
            unset ::env(PDK_ROOT)
        } else {
            set ::env(PDK_ROOT) $value
        }
        lappend found [catch pdk_root message] $message
    }
    set found
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result [list 1 "PDK_ROOT is not set, so the kit's rule tables cannot be read" \
               1 "PDK_ROOT is not set, so the kit's rule tables cannot be read" 0 nokit]

foreach {case failed} {
    nokey_drc     M1.b
    nokey_tech    Mn.d
    disagree_drc  M1.b
    disagree_tech M1.b
    text          M1.a
} {
    test rules-case-$case "$case fails $failed" -body {
        failures [compare_rules $small [load_kit {*}[case_files $case]]]
    } -result $failed
}

test rules-case-disagree-detail "the row names the two tables that disagree" -body {
    set row [lindex [compare_rules {M1.b 0.18} [load_kit {*}[case_files disagree_tech]]] 0]
    lindex $row 2
} -match glob -result "drc_rules M1_b 0.18 and techParams M1_b 0.19 disagree; *"

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "rules-tests: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
