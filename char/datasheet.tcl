#!/usr/bin/env tclsh
# Primitive datasheet from the last signoff run and its cross-checks

package require csv
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
set signoff [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build signoff hantile]}]
set output [expr {$argc > 1 ? [lindex $argv 1] : [file join $root doc datasheet primitives.md]}]
set xcheck [expr {$argc > 2 ? [lindex $argv 2] : [file join $root build xcheck]}]
set corners {tt ss_hot ss_cold ff_hot ff_cold sf fs}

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

# report and values
if {[catch {json::json2dict [slurp [file join $signoff report.json]]} report]} {
    fail "report.json is not JSON: $report"
}
foreach key {verdict figures} {
    if {![dict exists $report $key]} {
        fail "report.json has no $key"
    }
}
set lines [split [string trim [slurp [file join $signoff spec values.csv]]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "values.csv does not start with its header"
}
set values [dict create]
set units [dict create]
set netlists [dict create]
foreach line [lrange $lines 1 end] {
    set fields [csv::split $line]
    if {[llength $fields] != 5} {
        fail "values.csv line \"$line\" has [llength $fields] fields"
    }
    lassign $fields row where value unit netlist
    set corner [lindex $where 0]
    if {$corner ni $corners} {
        fail "values.csv line \"$line\" names no known corner"
    }
    if {![finite $value]} {
        fail "values.csv line \"$line\" holds no finite number"
    }
    if {$netlist ni {layout schematic}} {
        fail "values.csv line \"$line\" names no known netlist"
    }
    if {[dict exists $values $row $corner]} {
        fail "values.csv holds $row at $corner twice"
    }
    foreach {column field} [list units $unit netlists $netlist] {
        if {[dict exists [set $column] $row] && [dict get [set $column] $row] ne $field} {
            fail "values.csv line \"$line\" differs from the other corners of $row in its [string range $column 0 end-1]"
        }
        dict set $column $row $field
    }
    dict set values $row $corner $value
}

# a table of rows {name about ...}, one column a corner
proc table {rows} {
    global corners values units netlists
    set text "| figure | unit | netlist | [join $corners { | }] |\n|---|---|---|[string repeat ---| [llength $corners]]\n"
    foreach {name about} $rows {
        if {![dict exists $values $name]} {
            fail "values.csv has no row $name"
        }
        set cells {}
        foreach corner $corners {
            if {![dict exists $values $name $corner]} {
                fail "values.csv has no $name at $corner"
            }
            lappend cells [format %.4g [dict get $values $name $corner]]
        }
        set netlist [dict get {layout extracted schematic schematic} [dict get $netlists $name]]
        append text "| $about | [dict get $units $name] | $netlist | [join $cells { | }] |\n"
    }
    return $text
}

# transistor rows, each in both modes
set rows {
    inv_vm       "prim_inv_1x switching threshold"
    inv_tphl     "prim_inv_1x input rising to output falling, 10 fF"
    inv_tplh     "prim_inv_1x input falling to output rising, 10 fF"
    tspc1_tcq    "prim_tspc1_1x CLK falling to OUT rising, 10 fF"
    tspc2_tcq    "prim_tspc2_1x CLK rising to OUT falling, 10 fF"
    tspc3_tcq    "prim_tspc3_1x CLK rising to OUT falling, 10 fF"
}

# filter rows, the same at every corner's own supply
set filter {
    mim_c1           "prim_mim_u4 C1, the centre unit with its wiring"
    mim_c2           "prim_mim_u4 C2, the eight units around it with their wiring"
    mim_ratio_err    "prim_mim_u4 C2/C1 against the ideal 8"
    mim_u2_c1        "prim_mim_u2 C1, the centre unit with its wiring"
    mim_u2_c2        "prim_mim_u2 C2, the eight units around it with their wiring"
    mim_u2_ratio_err "prim_mim_u2 C2/C1 against the ideal 8"
    swn_ron          "prim_swn_1x on-resistance at mid-supply"
    swn_ca           "prim_swn_1x capacitance on A, switch off"
    tg_ron           "prim_tg_1x on-resistance at mid-supply"
    tg_ca            "prim_tg_1x capacitance on A, gate off"
}

set shown {}
foreach {row about} $rows {
    lappend shown ${row}_nominal $about ${row}_lowpower $about
}
lappend shown {*}$filter
set used {}
foreach {row about} $shown {
    if {![dict exists $netlists $row]} {
        fail "values.csv has no row $row"
    }
    dict set used [dict get $netlists $row] 1
}

set commit [string trim [exec git -C $root rev-parse --short HEAD]]
set text "# Primitive cells\n\n"
append text "Generated by `char/datasheet.tcl` from `signoff run signoff/hantile.toml` at commit $commit "
append text "(verdict [dict get $report verdict]). "
if {[dict keys $used] eq "layout"} {
    append text "Every figure is simulated on the netlist that Magic extracted from the layout, with its "
    append text "wiring capacitance, at the seven corners of the specification. "
} else {
    append text "Every figure is simulated at the seven corners of the specification, on the netlist that "
    append text "its row names: extracted is the netlist that Magic extracted from the layout, with its wiring "
    append text "capacitance, and schematic is the hand-written schematic, which has no wiring. "
}
append text "Nominal mode is 1.2 V with the bodies on the rails, low-power mode 0.8 V with 0.4 V of forward body bias. "
append text "These rows are measured and printed and gate nothing.\n\n"

foreach {mode title} {nominal "Nominal mode (1.2 V)" lowpower "Low-power mode (0.8 V, 0.4 V forward body bias)"} {
    set named {}
    foreach {row about} $rows {
        lappend named ${row}_$mode $about
    }
    append text "## $title\n\n[table $named]\n"
}

append text "## Filter primitives (1.2 V)\n\nCapacitances are measured at 1 MHz with every other pin at AC ground, "
append text "on-resistances with 10 mV across the switch at half the supply.\n\n"
append text [table $filter]
if {[dict get $netlists mim_c1] eq "layout" && [dict get $netlists mim_u2_c1] eq "layout"} {
    append text "\nC1 measured this way holds its wiring and its coupling to the four C2 pads around it, so "
    append text "its wiring is a larger share than that of a C2 unit, whose neighbours are partly of its own "
    append text "net. That sets the ratio error, which is larger with the 2 um units. The filter's corner "
    append text "prediction takes the extracted capacitance of each node, this share included.\n\n"
} else {
    append text "\nThe MIM rows from the schematic hold no wiring, so their ratio error is not that of the layout.\n\n"
}

# cross-checks
proc passing {path prefix lines} {
    set text [slurp $path]
    set found [regexp -all -line -inline "^$prefix \[^:\]+: .*\$" $text]
    if {[llength $found] != $lines || ![regexp -line "^$prefix: 1 passed, 0 failed\$" $text]} {
        fail "$path does not hold a passing $prefix cross-check"
    }
    return $found
}
set delays [passing [file join $xcheck inv_delay.txt] inv-delay 2]
set unit [passing [file join $xcheck mim_unit.txt] mim-unit 4]
append text "## Cross-checks\n\nThe low-power delays of prim_inv_1x at tt were simulated a second time "
append text "by `xcheck/inv_delay.py`, with its own deck on the netlist that signoff simulated and crossings "
append text "found with numpy. It must agree within 2 % on each edge, and the edges must differ by more "
append text "than that, so a swapped edge or a factor of 2 fails:\n\n"
foreach line $delays {
    append text "    $line\n"
}
append text "\nThe MIM coefficients were fitted by `xcheck/mim_unit.py` to C1 of both arrays at tt. It takes "
append text "the extracted capacitors on C1 out of the measured value, which leaves the cap_cmim unit alone, "
append text "and solves the 4 um and the 2 um unit for an area and a perimeter term. Each must lie within 1 % "
append text "of the kit's cap_carea and CJSW at the typical corner, so a doubled term fails. C1 of prim_mim_u4 "
append text "may be at most a quarter above its unit by hand. Both C1 values must come from the extracted "
append text "netlists, in fF:\n\n"
foreach line $unit {
    append text "    $line\n"
}
append text "\n"

# every cell that a table names needs its area
set areas [dict create]
dict for {name value} [dict get $report figures] {
    if {[regexp {^(prim_\w+)\.area_um2$} $name - cell]} {
        if {![finite $value] || $value <= 0} {
            fail "report.json gives $name as $value"
        }
        dict set areas $cell $value
    }
}
foreach {row about} $shown {
    set cell [lindex $about 0]
    if {![dict exists $areas $cell]} {
        fail "report.json has no area for $cell"
    }
}
append text "## Area\n\nBounding box of each layout, from LVS, in um2.\n\n| cell | area |\n|---|---|\n"
foreach cell [lsort [dict keys $areas]] {
    append text "| $cell | [format %.2f [dict get $areas $cell]] |\n"
}

file mkdir [file dirname $output]
set file [open $output w]
puts -nonewline $file $text
close $file
puts "datasheet: wrote $output"
