# Readers of a signoff run, its configuration and the cross-check texts, shared by the datasheet pages

package require csv
package require json

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

# Take decimal notation only, because Tcl also reads inf, nan and hexadecimal as doubles.
proc finite {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) <= 1.7976931348623157e308}]
}

proc slurp {path} {
    if {[catch {open $path} file]} {
        fail "cannot read $path"
    }
    set text [read $file]
    close $file
    return $text
}

proc commit {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} {
        fail "cannot name the commit: $hash"
    }
    return [string trim $hash]
}

proc write_page {output text} {
    file mkdir [file dirname $output]
    set file [open $output w]
    puts -nonewline $file $text
    close $file
    puts "datasheet: wrote $output"
}

# report.json
proc read_report {signoff} {
    if {[catch {json::json2dict [slurp [file join $signoff report.json]]} report]} {
        fail "report.json is not JSON: $report"
    }
    foreach key {verdict figures} {
        if {![dict exists $report $key]} {
            fail "report.json has no $key"
        }
    }
    return $report
}

# values.csv as a dict: values ROW CORNER, samples ROW CORNER SAMPLE, and
# units ROW, netlists ROW, places ROW CORNER (the where column without its sample)
proc read_values {signoff corners} {
    set lines [split [string trim [slurp [file join $signoff spec values.csv]]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "values.csv does not start with its header"
    }
    set run [dict create values {} samples {} units {} netlists {} places {}]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            fail "values.csv line \"$line\" has [llength $fields] fields"
        }
        lassign $fields row where value unit netlist
        set sample {}
        regexp {^(.*) sample ([0-9]+)$} $where - where sample
        set corner [lindex [split $where " "] 0]
        if {$corner ni $corners} {
            fail "values.csv line \"$line\" names no known corner"
        }
        if {![finite $value]} {
            fail "values.csv line \"$line\" holds no finite number"
        }
        if {$netlist ni {layout schematic}} {
            fail "values.csv line \"$line\" names no known netlist"
        }
        foreach {column field} [list units $unit netlists $netlist places $where] {
            set key [expr {$column eq "places" ? [list $row $corner] : [list $row]}]
            if {[dict exists $run $column {*}$key] && [dict get $run $column {*}$key] ne $field} {
                fail "values.csv line \"$line\" differs from the other lines of $row in its [string range $column 0 end-1]"
            }
            dict set run $column {*}$key $field
        }
        if {$sample eq ""} {
            if {[dict exists $run samples $row]} {
                fail "values.csv holds $row with and without samples"
            }
            if {[dict exists $run values $row $corner]} {
                fail "values.csv holds $row at $corner twice"
            }
            dict set run values $row $corner $value
        } else {
            if {[dict exists $run values $row]} {
                fail "values.csv holds $row with and without samples"
            }
            if {[dict exists $run samples $row $corner $sample]} {
                fail "values.csv holds sample $sample of $row at $corner twice"
            }
            dict set run samples $row $corner $sample $value
        }
    }
    return $run
}

# A cross-check text: PREFIX lines that each name one of the cell's figures, closed by a passing summary.
proc passing {path prefix lines} {
    set text [slurp $path]
    set found [regexp -all -line -inline "^$prefix \[^:\]+: .*\$" $text]
    if {[llength $found] != $lines || ![regexp -line "^$prefix: 1 passed, 0 failed\$" $text]} {
        fail "$path does not hold a passing $prefix cross-check"
    }
    return $found
}

# TOML, the part that signoff's configurations use: tables, arrays of tables, includes,
# strings, numbers, booleans, arrays and inline tables. Numbers stay as written, less underscores.
proc toml_uncomment {line} {
    set quote {}
    for {set index 0} {$index < [string length $line]} {incr index} {
        set char [string index $line $index]
        if {$quote ne ""} {
            if {$char eq "\\" && $quote eq "\""} {
                incr index
            } elseif {$char eq $quote} {
                set quote {}
            }
        } elseif {$char eq "\"" || $char eq "'"} {
            set quote $char
        } elseif {$char eq "#"} {
            return [string range $line 0 [expr {$index - 1}]]
        }
    }
    return $line
}

# depth of open brackets and braces, outside strings
proc toml_depth {text} {
    set depth 0
    set quote {}
    for {set index 0} {$index < [string length $text]} {incr index} {
        set char [string index $text $index]
        if {$quote ne ""} {
            if {$char eq "\\" && $quote eq "\""} {
                incr index
            } elseif {$char eq $quote} {
                set quote {}
            }
        } elseif {$char eq "\"" || $char eq "'"} {
            set quote $char
        } elseif {$char eq "\[" || $char eq "\{"} {
            incr depth
        } elseif {$char eq "\]" || $char eq "\}"} {
            incr depth -1
        }
    }
    return $depth
}

# one value from the start of text: {value rest}
proc toml_item {text} {
    set text [string trimleft $text " \t\n"]
    if {[regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text - body rest]} {
        return [list [subst -nocommands -novariables $body] $rest]
    }
    if {[regexp {^'([^']*)'(.*)$} $text - body rest]} {
        return [list $body $rest]
    }
    if {[regexp {^(true|false)(.*)$} $text - word rest]} {
        return [list $word $rest]
    }
    if {[regexp {^([-+]?[0-9][0-9_]*(?:\.[0-9][0-9_]*)?(?:[eE][-+]?[0-9][0-9_]*)?)(.*)$} $text - number rest]} {
        return [list [string map {_ {}} $number] $rest]
    }
    set open [string index $text 0]
    if {$open ne "\[" && $open ne "\{"} {
        error "cannot read a value at \"[string range $text 0 30]\""
    }
    set close [expr {$open eq "\[" ? "\]" : "\}"}]
    set items {}
    set text [string range $text 1 end]
    while 1 {
        set text [string trimleft $text " \t\n"]
        if {[string index $text 0] eq $close} {
            break
        }
        if {$open eq "\{"} {
            if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $text - key text]} {
                error "cannot read a key at \"[string range $text 0 30]\""
            }
            if {[dict exists $items $key]} {
                error "$key is given twice"
            }
            lassign [toml_item $text] item text
            dict set items $key $item
        } else {
            lassign [toml_item $text] item text
            lappend items $item
        }
        set text [string trimleft $text " \t\n"]
        if {[string index $text 0] eq ","} {
            set text [string range $text 1 end]
        } elseif {[string index $text 0] ne $close} {
            error "expected , or $close at \"[string range $text 0 30]\""
        }
    }
    return [list $items [string range $text 1 end]]
}

# A configuration and the files that it includes, relative to root: a dict of table name to a
# list of tables, one for a [name] table and one each for [[name]], with included tables first.
# The top-level keys are the table "".
proc read_config {path root} {
    set own [dict create]
    set lines [split [slurp $path] \n]
    set table {}
    set entry [dict create]
    for {set number 1} {$number <= [llength $lines]} {incr number} {
        set line [string trim [toml_uncomment [lindex $lines $number-1]]]
        set start $number
        while {[toml_depth $line] > 0 && $number < [llength $lines]} {
            incr number
            append line \n [string trim [toml_uncomment [lindex $lines $number-1]]]
        }
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z0-9_.-]+)\]\]$} $line - name] || [regexp {^\[([A-Za-z0-9_.-]+)\]$} $line - name]} {
            dict lappend own $table $entry
            if {![string match {\[\[*} $line] && [dict exists $own $name]} {
                fail "$path line $start: \[$name\] is given twice"
            }
            set table $name
            set entry [dict create]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $line - key text]} {
            fail "$path line $start: cannot read \"$line\""
        }
        if {[catch {toml_item $text} parsed]} {
            fail "$path line $start: $parsed"
        }
        lassign $parsed value rest
        if {[string trim $rest] ne ""} {
            fail "$path line $start: cannot read \"[string trim $rest]\" after the value of $key"
        }
        if {[dict exists $entry $key]} {
            fail "$path line $start: $key is given twice"
        }
        dict set entry $key $value
    }
    dict lappend own $table $entry

    set config [dict create]
    set top [lindex [dict get $own {}] 0]
    if {[dict exists $top include]} {
        foreach name [dict get $top include] {
            dict for {table entries} [read_config [file join $root $name] $root] {
                if {$table ne ""} {
                    dict lappend config $table {*}$entries
                }
            }
        }
    }
    dict for {table entries} $own {
        dict lappend config $table {*}$entries
    }
    return $config
}
