# The README's reference against the hantile package, and the cells' calls against its exports

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases docs reference]
lappend auto_path [file join $root hantile]
package require hantile

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc exports {} {
    return [namespace eval ::hantile {namespace export}]
}

# tables of a text, each a list of rows, each a list of trimmed cells; the
# first row is the header
proc tables {text} {
    set found {}
    set table {}
    foreach line [concat [split $text \n] {{}}] {
        if {[regexp {^\|(.*)\|\s*$} $line - inner]} {
            if {![regexp {^[\s|:-]+$} $inner]} {
                lappend table [lmap cell [split $inner |] {string trim $cell}]
            }
        } elseif {[llength $table]} {
            lappend found $table
            set table {}
        }
    }
    return $found
}

# the first table whose header starts with a word
proc table_of {text word} {
    foreach table [tables $text] {
        if {[lindex $table 0 0] eq $word} {
            return $table
        }
    }
    return {}
}

# the drawing procedure's plan form: the procedure it hands to draw
proc plan_form {name} {
    if {[regexp {draw \[(\w+) } [info body ::hantile::$name] - plan]} {
        return $plan
    }
    return {}
}

# keys of a procedure: {key default required} from its params call, then
# its own arguments
proc keys_of {name} {
    set plan [plan_form $name]
    if {$plan eq {}} {
        set plan $name
    }
    set keys {}
    if {[regexp {params \$caller \$([\w:]+) \$args(?: \$([\w:]+))?} [info body ::hantile::$plan] - defaults required]} {
        set required [expr {$required eq {} ? {} : [set ::hantile::$required]}]
        foreach key $required {
            lappend keys [list $key {} 1]
        }
        dict for {key value} [set ::hantile::$defaults] {
            lappend keys [list $key $value 0]
        }
    }
    foreach argument [info args ::hantile::$name] {
        if {$argument eq "args"} {
            continue
        }
        if {[info default ::hantile::$name $argument value]} {
            lappend keys [list $argument $value 0]
        } else {
            lappend keys [list $argument {} 1]
        }
    }
    return $keys
}

# Problems of a README's Reference part for the exported procedures. A
# drawing procedure's section names its plan form, a procedure that is no
# plan form has a heading of its own or a row in the helpers table, and a
# parameter table lists every key with its default.
proc reference_problems {text names} {
    set start [string first "\n## Reference\n" $text]
    if {$start < 0} {
        return [list "README.md has no Reference section"]
    }
    set part [string range $text [expr {$start + 1}] end]
    set end [string first "\n## " [string range $part 1 end]]
    if {$end >= 0} {
        set part [string range $part 0 $end]
    }
    set sections [dict create]
    set helpers {}
    foreach chunk [lrange [split [string map [list "\n### " \x01] $part] \x01] 1 end] {
        set heading [lindex [split $chunk \n] 0]
        if {[regexp {^`hantile::(\w+)`$} $heading - name]} {
            dict set sections $name $chunk
        } elseif {$heading eq "Helpers"} {
            set helpers [table_of $chunk call]
        }
    }

    set problems {}
    set plans [dict create]
    foreach name $names {
        if {[info procs ::hantile::$name] eq {}} {
            lappend problems "hantile exports $name, which is no procedure"
            continue
        }
        set plan [plan_form $name]
        if {$plan ne {}} {
            dict set plans $plan $name
        }
    }
    foreach name $names {
        if {[info procs ::hantile::$name] eq {}} {
            continue
        }
        if {[dict exists $plans $name]} {
            set drawing [dict get $plans $name]
            if {[dict exists $sections $drawing] && [string first "`hantile::$name`" [dict get $sections $drawing]] < 0} {
                lappend problems "the reference of hantile::$drawing does not name its plan form hantile::$name"
            }
            continue
        }
        if {[dict exists $sections $name]} {
            lappend problems {*}[section_problems $name [dict get $sections $name]]
            continue
        }
        set call [join [concat hantile::$name [info args ::hantile::$name]]]
        set row [lsearch -inline -index 0 -glob $helpers "`hantile::$name*"]
        if {$row eq {}} {
            lappend problems "README.md's reference has no heading for hantile::$name"
        } elseif {[lindex $row 0] ne "`$call`"} {
            lappend problems "the helpers table gives [lindex $row 0], not `$call`"
        }
    }
    lappend problems {*}[rule_problems $part]
    return $problems
}

# one procedure's section against its keys
proc section_problems {name section} {
    set problems {}
    set keys [keys_of $name]
    set table [table_of $section parameter]
    if {![llength $table] && [llength $keys]} {
        return [list "hantile::$name's reference has no parameter table"]
    }
    set column [lsearch -exact [lindex $table 0] default]
    if {[llength $table] && $column < 0} {
        return [list "hantile::$name's parameter table has no default column"]
    }
    set rows [lrange $table 1 end]
    foreach key $keys {
        lassign $key key value required
        set row [lsearch -inline -index 0 -exact $rows "`$key`"]
        if {$row eq {}} {
            lappend problems "hantile::$name's reference lacks parameter $key"
            continue
        }
        set shown [lindex $row $column]
        if {$required} {
            set fits [expr {$shown eq "required"}]
            set wanted required
        } elseif {$value ne {}} {
            set fits [expr {[string first "`$value`" $shown] >= 0}]
            set wanted "`$value`"
        } else {
            # an empty default is either required or told in words
            set fits [expr {$shown ne {}}]
            set wanted "what it takes when left out"
        }
        if {!$fits} {
            lappend problems "hantile::$name's reference gives $key the default \"$shown\", not $wanted"
        }
    }

    # keys from a params call are all the keys there are
    if {[plan_form $name] ne {} || [regexp {params \$caller} [info body ::hantile::$name]]} {
        set known [lmap key $keys {lindex $key 0}]
        foreach row $rows {
            set key [string trim [lindex $row 0] `]
            if {$key ni $known} {
                lappend problems "hantile::$name's reference lists parameter $key, which it does not take"
            }
        }
    }
    if {[plan_form $name] ne {} && ![llength [table_of $section terminal]]} {
        lappend problems "hantile::$name's reference has no terminal table"
    }
    return $problems
}

# a value given with its rule in parentheses must be the rule's
proc rule_problems {text} {
    set problems {}
    foreach {- value rule} [regexp -all -inline {([0-9]+\.[0-9]+) um2? \(([A-Za-z]+\.[A-Za-z0-9.]+)\)} $text] {
        if {![dict exists $::hantile::rules::values $rule]} {
            lappend problems "the reference names rule $rule, which hantile/rules.tcl does not hold"
        } elseif {$value != [dict get $::hantile::rules::values $rule]} {
            lappend problems "the reference gives $rule as $value, not [dict get $::hantile::rules::values $rule]"
        }
    }
    return $problems
}

# every hantile procedure that a layout script calls is exported
proc cell_problems {folder names} {
    set scripts [glob -nocomplain -directory $folder */*.tcl]
    if {![llength $scripts]} {
        return [list "no layout scripts under $folder"]
    }
    set problems {}
    foreach script [lsort $scripts] {
        foreach {- name} [regexp -all -inline {hantile::(\w+)} [slurp $script]] {
            if {$name ni $names} {
                lappend problems "[file tail $script] calls hantile::$name, which hantile does not export"
            }
        }
    }
    return [lsort -unique $problems]
}

# small READMEs against a few procedures
set few {mos_array mos_plan tap_strip tap_plan place_pins um}
foreach {case result} {
    good.md              {}
    no_reference.md      {{README.md has no Reference section}}
    missing_parameter.md {{hantile::mos_array's reference lacks parameter dummies}}
    missing_procedure.md {{README.md's reference has no heading for hantile::tap_strip}}
    missing_plan.md      {{the reference of hantile::mos_array does not name its plan form hantile::mos_plan}}
    missing_helper.md    {{README.md's reference has no heading for hantile::um}}
    wrong_helper.md      {{the helpers table gives `hantile::um`, not `hantile::um nm`}}
    wrong_default.md     {{hantile::mos_array's reference gives l the default "`0.15`", not `0.13`}}
    required_default.md  {{hantile::mos_array's reference gives w the default "`1.0`", not required}}
    empty_default.md     {{hantile::place_pins's reference gives path the default "", not what it takes when left out}}
    stale_parameter.md   {{hantile::tap_strip's reference lists parameter width, which it does not take}}
    no_terminals.md      {{hantile::tap_strip's reference has no terminal table}}
    wrong_rule.md        {{the reference gives Act.a as 0.16, not 0.15}}
    unknown_rule.md      {{the reference names rule Act.z, which hantile/rules.tcl does not hold}}
} {
    test reference-case-[file rootname $case] "$case gives its problems" -body {
        reference_problems [slurp [file join $cases $case]] $few
    } -result $result
}

test reference-missing-procedure "an exported name that is no procedure is a problem" -body {
    reference_problems [slurp [file join $cases good.md]] [concat $few nothing]
} -result {{hantile exports nothing, which is no procedure}}

test reference-keys-mos "mos_array's keys: type and w required, then the defaults" -body {
    keys_of mos_array
} -result {{type {} 1} {w {} 1} {l 0.13 0} {nf 1 0} {dummies 0 0} {taps {} 0} {origin {} 0}}

test reference-keys-place-pins "place_pins's keys are its arguments" -body {
    keys_of place_pins
} -result {{terminals {} 1} {path {} 0}}

test reference-keys-route "route_plan's keys: its defaults, then its plan" -body {
    lmap key [keys_of route_plan] {lindex $key 0}
} -result {net ends layer track reach plan}

# cells against the exports
foreach {case names result} {
    cells    {draw rule}  {}
    cells    {draw}       {{cell_b.tcl calls hantile::rule, which hantile does not export}}
    nowhere  {draw}       {{no layout scripts under */nowhere}}
} {
    test reference-cells-$case-[llength $names] "layout scripts under $case against exports $names" -body {
        cell_problems [file join $cases $case] $names
    } -match glob -result $result
}

# the project
test reference-readme "the README's reference covers every exported procedure" -body {
    reference_problems [slurp [file join $root README.md]] [exports]
} -result {}

test reference-cells "every hantile procedure that the cells call is exported" -body {
    cell_problems [file join $root cells] [exports]
} -result {}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "reference-tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
