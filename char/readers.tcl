# Readers of a signoff run, its configuration and the cross-check texts, shared by the datasheet pages

package require csv
package require json
source [file join [file dirname [file dirname [file normalize [info script]]]] tools toml.tcl]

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

# values.csv as a dict: values ROW CORNER, samples ROW CORNER SAMPLE, boxes ROW {CELL VALUE},
# and units ROW, netlists ROW, places ROW CORNER (the where column without its sample).
# A row measured on a cell's bounding box has no corner, so it goes to boxes.
proc read_values {signoff corners} {
    set lines [split [string trim [slurp [file join $signoff spec values.csv]]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "values.csv does not start with its header"
    }
    set run [dict create values {} samples {} boxes {} units {} netlists {} places {}]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            fail "values.csv line \"$line\" has [llength $fields] fields"
        }
        lassign $fields row where value unit netlist
        set sample {}
        set box {}
        regexp {^(.*) sample ([0-9]+)$} $where - where sample
        if {[regexp {^the bounding box of (\S+)$} $where - box]} {
            set corner {}
        } else {
            set corner [lindex [split $where " "] 0]
            if {$corner ni $corners} {
                fail "values.csv line \"$line\" names no known corner"
            }
        }
        if {![finite $value]} {
            fail "values.csv line \"$line\" holds no finite number"
        }
        if {$netlist ni {layout schematic}} {
            fail "values.csv line \"$line\" names no known netlist"
        }
        if {$box ne "" && ($sample ne "" || $netlist ne "layout")} {
            fail "values.csv line \"$line\" gives a bounding box [expr {$sample ne "" ? "per sample" : "on the $netlist"}]"
        }
        foreach {column field} [list units $unit netlists $netlist places $where] {
            set key [expr {$column eq "places" ? [list $row $corner] : [list $row]}]
            if {[dict exists $run $column {*}$key] && [dict get $run $column {*}$key] ne $field} {
                fail "values.csv line \"$line\" differs from the other lines of $row in its [string range $column 0 end-1]"
            }
            dict set run $column {*}$key $field
        }
        if {$box ne "" || [dict exists $run boxes $row]} {
            if {$box eq "" || [dict exists $run boxes $row] || [dict exists $run values $row] || [dict exists $run samples $row]} {
                fail "values.csv holds $row more than once, where it is a bounding box"
            }
            dict set run boxes $row [list $box $value]
        } elseif {$sample eq ""} {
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

# TOML values of tools/toml.tcl without their types; numbers stay as written, less underscores
proc toml_plain {item} {
    lassign $item type value
    switch -- $type {
        array {
            set plain {}
            foreach element $value {
                lappend plain [toml_plain $element]
            }
            return $plain
        }
        table {
            set plain [dict create]
            dict for {key element} $value {
                dict set plain $key [toml_plain $element]
            }
            return $plain
        }
        number {
            return [string map {_ {}} $value]
        }
        default {
            return $value
        }
    }
}

# A configuration and the files that it includes, relative to root: a dict of table name to a
# list of tables, one for a [name] table and one each for [[name]], with included tables first.
# The top-level keys are the table "".
proc read_config {path root} {
    if {[catch {toml::parse [slurp $path]} tables]} {
        fail "cannot read $path, $tables"
    }
    set own [dict create]
    foreach table $tables {
        lassign $table header kind values
        set entry [dict create]
        dict for {key item} $values {
            dict set entry $key [toml_plain $item]
        }
        dict lappend own $header $entry
    }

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
