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

# the README's Reference part, or {} without one
proc reference_part {text} {
    return [section $text Reference]
}

# the part's subsections, {heading text ...} in order
proc reference_chunks {part} {
    set chunks {}
    foreach chunk [lrange [split [string map [list "\n### " \x01] $part] \x01] 1 end] {
        lappend chunks [lindex [split $chunk \n] 0] $chunk
    }
    return $chunks
}

# the last subsection under a heading, or {}
proc reference_chunk {part heading} {
    set found {}
    foreach {title chunk} [reference_chunks $part] {
        if {$title eq $heading} {
            set found $chunk
        }
    }
    return $found
}

# the procedures' subsections by name
proc procedure_sections {part} {
    set sections [dict create]
    foreach {heading chunk} [reference_chunks $part] {
        if {[regexp {^`hantile::(\w+)`$} $heading - name]} {
            dict set sections $name $chunk
        }
    }
    return $sections
}

# Problems of a README's Reference part for the exported procedures. A
# drawing procedure's section names its plan form, a procedure that is no
# plan form has a heading of its own or a row in the helpers table, and a
# parameter table lists every key with its default.
proc reference_problems {text names} {
    set part [reference_part $text]
    if {$part eq {}} {
        return [list "README.md has no Reference section"]
    }
    set sections [procedure_sections $part]
    set helpers [table_of [reference_chunk $part Helpers] call]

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

# Limits {parameter rule quoted} that a procedure enforces: the fail calls
# that name a rule of hantile/rules.tcl in its plan form and in every
# unexported helper that it reaches, with quoted 1 where the message gives
# the rule's own value. A helper's $param call counts for the name that the
# call gives after $caller, and a rule held in a variable counts as each
# rule named in quotes in the same body. A key of an exported plan form that
# it calls takes that procedure's limits under the parameter that feeds it,
# by [dict get $p NAME] or by {*}$args. A literal parameter in a shared
# helper counts even for a procedure that never passes it (ptop in the
# switch), and limit_problems passes it over as the table has no such row.
proc limits_of {name} {
    set plan [plan_form $name]
    if {$plan eq {}} {
        set plan $name
    }
    set exported [exports]
    set helpers {}
    set plans {}
    foreach path [info procs ::hantile::*] {
        set procedure [namespace tail $path]
        if {$procedure ni $exported} {
            if {$procedure ne "fail"} {
                lappend helpers $procedure
            }
        } elseif {[string match *_plan $procedure] && $procedure ne $plan} {
            lappend plans $procedure
        }
    }
    set rule {([A-Za-z][A-Za-z0-9]*\.[A-Za-z0-9.]+)}
    set limits {}
    set queue [list $plan]
    set seen {}
    while {[llength $queue]} {
        set queue [lassign $queue current]
        if {$current in $seen} {
            continue
        }
        lappend seen $current
        set body [info body ::hantile::$current]

        # its own fail calls
        foreach {- param found message} [regexp -all -inline -line [format {\mfail \$caller (\w+) %s\s(.*)$} $rule] $body] {
            lappend limits [list $param $found [quotes $found $message]]
        }
        foreach {- param} [regexp -all -inline {\mfail \$caller (\w+) \$\w+\s} $body] {
            foreach {- found} [regexp -all -inline [format {"%s"} $rule] $body] {
                if {[dict exists $::hantile::rules::values $found]} {
                    lappend limits [list $param $found 0]
                }
            }
        }

        # helpers, and the parameter that each call of one names
        foreach helper $helpers {
            if {![regexp -line [format {(?:^\s*|[\[\{;]\s*)%s(?:\s|\]|$)} $helper] $body]} {
                continue
            }
            lappend queue $helper
            set failures [regexp -all -inline -line [format {\mfail \$caller \$param %s\s(.*)$} $rule] [info body ::hantile::$helper]]
            foreach {- param} [regexp -all -inline [format {\m%s \$caller (\w+)\s} $helper] $body] {
                foreach {- found message} $failures {
                    lappend limits [list $param $found [quotes $found $message]]
                }
            }
        }

        # exported plan forms, key by key
        foreach callee $plans {
            foreach {- arguments} [regexp -all -inline -line [format {(?:^\s*|[\[\{;]\s*)%s\s+(.*)$} $callee] $body] {
                set fed [dict create]
                foreach {- key param} [regexp -all -inline {(\w+) \[dict get \$p (\w+)\]} $arguments] {
                    dict set fed $key $param
                }
                set passed [regexp {\{\*\}\$args\M} $arguments]
                foreach limit [limits_of $callee] {
                    set key [lindex $limit 0]
                    if {[dict exists $fed $key]} {
                        lappend limits [lreplace $limit 0 0 [dict get $fed $key]]
                    } elseif {$passed} {
                        lappend limits $limit
                    }
                }
            }
        }
    }
    return [lsort -unique $limits]
}

# 1 when a fail message gives the rule's value, [rule_um RULE]
proc quotes {rule message} {
    return [expr {[string first "\[rule_um $rule\]" $message] >= 0}]
}

# a parameter's row of a section, and the rows that it refers to by "as for
# `hantile::NAME`", joined into one text
proc row_text {sections name param {seen {}}} {
    if {$name in $seen || ![dict exists $sections $name]} {
        return {}
    }
    lappend seen $name
    set rows [lrange [table_of [dict get $sections $name] parameter] 1 end]
    set row [lsearch -inline -index 0 -exact $rows "`$param`"]
    set text [join $row { | }]
    foreach {- other} [regexp -all -inline {as for `hantile::(\w+)`} $text] {
        append text " | " [row_text $sections $other $param $seen]
    }
    return $text
}

# the rule as a word of a text, not a part of a longer name
proc names_rule {text rule} {
    set word [format {(?:^|[^A-Za-z0-9.])%s(?![A-Za-z0-9]|\.[A-Za-z0-9])} [string map {. \\.} $rule]]
    return [regexp $word $text]
}

# the rule's value in um or um2 before parentheses that name it
proc gives_value {text rule} {
    foreach {- value inner} [regexp -all -inline {([0-9]+(?:\.[0-9]+)?) um2? \(([^()]*)\)} $text] {
        if {[names_rule $inner $rule] && $value == [dict get $::hantile::rules::values $rule]} {
            return 1
        }
    }
    return 0
}

# Every limit that a procedure enforces is named in its parameter's row or
# in a row that it refers to, with the rule's value where the error gives it
proc limit_problems {text names} {
    set part [reference_part $text]
    if {$part eq {}} {
        return [list "README.md has no Reference section"]
    }
    set sections [procedure_sections $part]
    set problems {}
    foreach name $names {
        if {![dict exists $sections $name]} {
            continue
        }
        foreach limit [limits_of $name] {
            lassign $limit param rule quoted
            set row [row_text $sections $name $param]
            if {$row eq {}} {
                continue
            }
            if {![names_rule $row $rule]} {
                lappend problems "hantile::$name's reference does not give $param its limit $rule"
            } elseif {$quoted && ![gives_value $row $rule]} {
                lappend problems "hantile::$name's reference names $rule for $param without its value, [dict get $::hantile::rules::values $rule] um"
            }
        }
    }
    return [lsort -unique $problems]
}

# the words in backticks of a text
proc ticked {text} {
    set words {}
    foreach {- inside} [regexp -all -inline {`([^`]*)`} $text] {
        lappend words $inside
    }
    return $words
}

# read_pins's messages in the README's form: no PATH:LINE: prefix, the
# pintable lists as their words, and every other value as X
proc code_messages {} {
    set messages {}
    foreach {- message} [regexp -all -inline {pin_error "((?:[^"\\]|\\.)*)"} [info body ::hantile::read_pins]] {
        regsub {^\$path:\$number: } $message {} message
        set message [string map {\\" \"} $message]
        foreach name [info vars ::hantile::pintable::*] {
            set message [string map [list "\$pintable::[namespace tail $name]" [set $name]] $message]
        }
        regsub -all {\[[^\]]*\]} $message X message
        regsub -all {\$[\w:]+} $message X message
        lappend messages $message
    }
    return [lsort -unique $messages]
}

# The README's Pin tables against hantile::pintable and read_pins: the
# fields, directions, uses, rail words and supplies, and one row for each
# error, a capital word standing for a value
proc pin_problems {text} {
    set part [reference_part $text]
    if {$part eq {}} {
        return [list "README.md has no Reference section"]
    }
    set chunk [reference_chunk $part "Pin tables"]
    if {$chunk eq {}} {
        return [list "README.md's reference has no Pin tables"]
    }
    set problems {}

    # fields
    set fields [lrange [table_of $chunk field] 1 end]
    set names [lmap row $fields {lindex $row 0}]
    if {$names ne {name terminal direction use}} {
        lappend problems "the Pin tables give the fields \"$names\", not name terminal direction use"
    }
    foreach {field wanted} [list direction $::hantile::pintable::directions use $::hantile::pintable::uses] {
        set shown [ticked [lindex [lsearch -inline -index 0 -exact $fields $field] 1]]
        if {$shown ne $wanted} {
            lappend problems "the Pin tables give the ${field}s \"$shown\", not $wanted"
        }
    }
    set pattern $::hantile::pintable::portName
    if {$pattern ni [ticked [lindex [lsearch -inline -index 0 -exact $fields name] 1]]} {
        lappend problems "the Pin tables do not give the port name pattern $pattern"
    }

    # rail and signal terminals
    set terminals [lrange [table_of $chunk terminal] 1 end]
    set rail [lsearch -inline -index 0 -exact $terminals rail]
    set signal [lsearch -inline -index 0 -exact $terminals signal]
    set signalUses [lmap use $::hantile::pintable::uses {
        if {$use in $::hantile::pintable::railUses} continue
        set use
    }]
    foreach {what shown wanted} [list \
            "rail words" [ticked [lindex $rail 1]] $::hantile::pintable::rails \
            "rail uses" [ticked [lindex $rail 2]] $::hantile::pintable::railUses \
            "signal uses" [ticked [lindex $signal 2]] $signalUses] {
        if {$shown ne $wanted} {
            lappend problems "the Pin tables give the $what \"$shown\", not $wanted"
        }
    }

    # supplies
    set shown {}
    foreach row [lrange [table_of $chunk supply] 1 end] {
        lappend shown {*}[ticked [lindex $row 0]] {*}[ticked [lindex $row 1]]
    }
    if {$shown ne $::hantile::pintable::supplyUses} {
        lappend problems "the Pin tables give the supplies \"$shown\", not $::hantile::pintable::supplyUses"
    }

    # errors
    set given {}
    foreach row [lrange [table_of $chunk "the table"] 1 end] {
        set message [lindex [ticked [lindex $row 1]] 0]
        lappend given [regsub -all {\m[A-Z][A-Z]+\M} $message X]
    }
    set code [code_messages]
    foreach message $code {
        if {$message ni $given} {
            lappend problems "the Pin tables lack the error \"$message\""
        }
    }
    foreach message $given {
        if {$message ni $code} {
            lappend problems "the Pin tables give the error \"$message\", which read_pins does not"
        }
    }
    return $problems
}

# a level-two section of a text, or {}
proc section {text heading} {
    set start [string first "\n## $heading\n" $text]
    if {$start < 0} {
        return {}
    }
    set part [string range $text [expr {$start + 1}] end]
    set end [string first "\n## " [string range $part 1 end]]
    if {$end >= 0} {
        set part [string range $part 0 $end]
    }
    return $part
}

# The files of a cell folder, as tools/cells.tcl and the GDS rule of the
# Makefile ask for them, are in the Layout table's cells/CELL/ row and in
# Adding a cell, and Adding a cell names a test that make runs and that
# holds the pin tables to the schematics
proc cell_file_problems {text cellsScript makefile testText} {
    if {![regexp {foreach suffix \{([^\}]*)\}} $cellsScript - suffixes]} {
        return [list "tools/cells.tcl has no list of a cell folder's files"]
    }
    if {![regexp -line {^build/gds/%\.gds:.*$} $makefile rule]} {
        return [list "the Makefile has no GDS rule"]
    }
    foreach {- suffix} [regexp -all -inline {cells/\$\$\*/\$\$\*\.(\w+)} $rule] {
        if {$suffix ni $suffixes} {
            lappend suffixes $suffix
        }
    }

    set problems {}
    set layout [section $text Layout]
    set row [lsearch -inline -index 0 -exact [lrange [table_of $layout folder] 1 end] "`cells/CELL/`"]
    set adding [section $text "Adding a cell"]
    if {$adding eq {}} {
        lappend problems "README.md has no Adding a cell section"
    }
    foreach suffix $suffixes {
        if {"CELL.$suffix" ni [ticked [lindex $row 1]]} {
            lappend problems "the Layout table's cells/CELL/ row lacks CELL.$suffix"
        }
        if {$adding ne {} && "CELL.$suffix" ni [ticked $adding]} {
            lappend problems "Adding a cell does not name CELL.$suffix"
        }
    }

    set holds 0
    foreach test [lsort -unique [regexp -all -inline {tests/\w+\.tcl} $adding]] {
        if {[regexp -line "^\\s+tclsh [string map {. \\.} $test]\\s*$" $makefile]
                && [regexp {\mhantile::port_mismatch\M} [apply $testText $test]]} {
            set holds 1
        }
    }
    if {$adding ne {} && !$holds} {
        lappend problems "Adding a cell names no test that make runs and that holds the pin tables to the schematics"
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

# limits that the procedures enforce
test limits-iso-well "iso_well's ring and extend limits, with the values that its errors give" -body {
    set limits [limits_of iso_well]
    list [expr {{ring nmosi.d 1} in $limits}] [expr {{extend NBL.a 1} in $limits}] [expr {{extend NW.a 0} in $limits}]
} -result {1 1 1}

test limits-fed {a key of mos_plan fed by [dict get $p wn] is the inverter's wn} -body {
    lsearch -all -inline -index 0 [limits_of inverter] w*
} -result {{wn Act.a 1} {wp Act.a 1}}

test limits-args {a key passed on by {*}$args keeps its name} -body {
    expr {{ring nmosi.d 1} in [limits_of isolated_column_plan]}
} -result 1

test limits-variable "a rule held in a variable is each rule quoted beside it" -body {
    lsort [lmap limit [lsearch -all -inline -index 0 [limits_of mim_array] unit] {lindex $limit 1}]
} -result {MIM.a MIM.f TM1.a TV2.c}

test limits-helper {a helper's $param limit is the caller's parameter} -body {
    lsearch -all -inline -index 0 [limits_of guard_ring] width
} -result {{width Cnt.c 0}}

foreach {text rule result} {
    {0.13 um (Gat.a) and up}   Gat.a  1
    {0.13 um (Gat.a2) and up}  Gat.a  0
    {0.13 um (Gat.ab)}         Gat.a  0
    {0.13 um (xGat.a)}         Gat.a  0
    {0.13 um (Gat.a.b)}        Gat.a  0
    {(Cnt.a and Cnt.c)}        Cnt.c  1
} {
    test limits-word-$rule-[string map {{ } _} $text] "\"$text\" names $rule: $result" -body {
        names_rule $text $rule
    } -result $result
}

foreach {text result} {
    {0.122 um2 (Act.d) and up}       1
    {0.12 um2 (Act.d) and up}        0
    {0.1220 um2 (Act.d)}             1
    {an area of at least Act.d}      0
    {0.122 um2 and 0.30 um (Act.d)}  0
} {
    test limits-value-[string map {{ } _} $text] "\"$text\" gives Act.d's value: $result" -body {
        gives_value $text Act.d
    } -result $result
}

foreach {case names result} {
    good.md                 few {}
    no_reference.md         few {{README.md has no Reference section}}
    limit_missing.md        few {{hantile::mos_array's reference does not give w its limit Act.a}}
    limit_no_value.md       few {{hantile::tap_strip's reference names Act.d for box without its value, 0.122 um}}
    limit_wrong_value.md    few {{hantile::tap_strip's reference names Act.d for box without its value, 0.122 um}}
    limit_longer_rule.md    few {{hantile::mos_array's reference does not give l its limit Gat.a}}
    limit_as_for.md         rows {}
    limit_as_for_missing.md rows {{hantile::mos_row's reference does not give l its limit Gat.a}}
    limit_as_for_itself.md  rows {{hantile::mos_row's reference does not give l its limit Gat.a}}
} {
    test limits-case-[file rootname $case] "$case gives its limit problems" -body {
        limit_problems [slurp [file join $cases $case]] [dict get {few {mos_array mos_plan tap_strip tap_plan place_pins um} rows {mos_array mos_plan mos_row mos_row_plan}} $names]
    } -result $result
}

# the Pin tables against hantile::pintable and read_pins
foreach {case result} {
    pins_good.md              {}
    no_reference.md           {{README.md has no Reference section}}
    pins_no_section.md        {{README.md's reference has no Pin tables}}
    pins_no_clock.md          {{the Pin tables give the uses "signal power ground bias", not signal clock power ground bias}}
    pins_inout_missing.md     {{the Pin tables give the directions "input output", not input output inout}}
    pins_no_pattern.md        {{the Pin tables do not give the port name pattern ^[A-Za-z][A-Za-z0-9_]*$}}
    pins_fields_order.md      {{the Pin tables give the fields "name direction terminal direction use", not name terminal direction use}}
    pins_rail_tap_missing.md  {{the Pin tables give the rail words "vss vdd vnb vpb sub body nbody pbody ring", not vss vdd vnb vpb sub body nbody pbody ring tap}}
    pins_signal_bias.md       {{the Pin tables give the signal uses "signal clock bias", not signal clock}}
    pins_vnb_power.md         {{the Pin tables give the supplies "vss ground vdd power vnb power vpb bias", not vss ground vdd power vnb bias vpb bias}}
    pins_error_missing.md     {{the Pin tables lack the error "pin table X lists no port"}}
    pins_error_stale.md       {{the Pin tables give the error "port X has no terminal", which read_pins does not}}
    pins_error_value.md       {{the Pin tables lack the error "direction "X" is not one of input output inout"} {the Pin tables give the error "direction "X" is not one of input output", which read_pins does not}}
} {
    test pins-case-[file rootname $case] "$case gives its pin table problems" -body {
        pin_problems [slurp [file join $cases $case]]
    } -result $result
}

test pins-messages "read_pins's messages in the README's form" -body {
    lrange [code_messages] 0 1
} -result {{"X" is not a port name} {direction "X" is not one of input output inout}}

# a cell folder's files and the test that holds its table
set cellsScript [slurp [file join $root tools cells.tcl]]
set makefile [slurp [file join $root Makefile]]
set testText {path {
    set path [file join $::root $path]
    expr {[file exists $path] ? [slurp $path] : {}}
}}
foreach {case script make text result} {
    pins_good.md              cells   make   files  {}
    cell_layout_no_pins.md    cells   make   files  {{the Layout table's cells/CELL/ row lacks CELL.pins}}
    cell_adding_no_pins.md    cells   make   files  {{Adding a cell does not name CELL.pins}}
    cell_adding_no_test.md    cells   make   files  {{Adding a cell names no test that make runs and that holds the pin tables to the schematics}}
    cell_no_adding.md         cells   make   files  {{README.md has no Adding a cell section}}
    pins_good.md              cells   unrun  files  {{Adding a cell names no test that make runs and that holds the pin tables to the schematics}}
    pins_good.md              cells   make   empty  {{Adding a cell names no test that make runs and that holds the pin tables to the schematics}}
    pins_good.md              garbled make   files  {{tools/cells.tcl has no list of a cell folder's files}}
    pins_good.md              cells   norule files  {{the Makefile has no GDS rule}}
} {
    test cells-case-[file rootname $case]-$script-$make-$text "$case with $script, $make and $text gives its problems" -body {
        cell_file_problems [slurp [file join $cases $case]] \
            [dict get [list cells $cellsScript garbled {foreach kind {tcl spice} {}}] $script] \
            [dict get [list make $makefile unrun [string map {{tclsh tests/test_pins.tcl} {}} $makefile] \
                norule [regsub -all -line {^build/gds/%\.gds:} $makefile {gds/%.gds:}]] $make] \
            [dict get [list files $testText empty {path {}}] $text]
    } -result $result
}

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

test reference-limits "every limit that a procedure enforces is in its reference, with the value that its error gives" -body {
    limit_problems [slurp [file join $root README.md]] [exports]
} -result {}

test reference-pins "the README's Pin tables give the pin table's form and read_pins's errors" -body {
    pin_problems [slurp [file join $root README.md]]
} -result {}

test reference-cell-files "the README names every file of a cell folder and where its pin table meets its schematic" -body {
    cell_file_problems [slurp [file join $root README.md]] $cellsScript $makefile $testText
} -result {}

test reference-cells "every hantile procedure that the cells call is exported" -body {
    cell_problems [file join $root cells] [exports]
} -result {}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "reference-tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
