# Sections of the divider's page from the study outside CI: the crossings, the characterisation
# sweeps and the comparison with the paper. Sourced by char/tspc_div2.tcl, whose run, rows and
# procedures it uses. Every table comes from a file of $data that names the run that made it.

# A table file as {run columns rows notes}: "# from RUN" first, then "# " notes, the header and
# rows of as many tab-separated fields, each non-empty
proc read_table {path {may_be_empty 0}} {
    set lines [split [string trimright [slurp $path] \n] \n]
    if {![regexp {^# from (.+)$} [lindex $lines 0] -> run]} {
        fail "$path does not begin by naming its run"
    }
    set notes {}
    set index 1
    while {$index < [llength $lines] && [string match "# *" [lindex $lines $index]]} {
        lappend notes [string range [lindex $lines $index] 2 end]
        incr index
    }
    set columns [split [lindex $lines $index] \t]
    if {[llength $columns] < 2} {
        fail "$path has no header of tab-separated columns"
    }
    set rows {}
    foreach line [lrange $lines $index+1 end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns] || "" in $fields} {
            fail "$path: cannot read \"$line\""
        }
        lappend rows $fields
    }
    if {![llength $rows] && !$may_be_empty} {
        fail "$path holds no row"
    }
    return [list $run $columns $rows $notes]
}

proc column {path columns name} {
    set index [lsearch -exact $columns $name]
    if {$index < 0} {
        fail "$path has no column $name"
    }
    return $index
}

proc markdown {columns rows} {
    set text "| [join $columns { | }] |\n|[string repeat ---| [llength $columns]]\n"
    foreach row $rows {
        append text "| [join $row { | }] |\n"
    }
    return $text
}

proc picture {name} {
    global data output
    set path [file join $data .. tspc_div2_$name.png]
    if {[catch {open $path rb} handle]} {
        fail "cannot read the plot $path"
    }
    set signature [read $handle 8]
    close $handle
    if {$signature ne "\x89PNG\r\n\x1a\n"} {
        fail "$path is not a PNG picture"
    }
    return "!\[$name\]([relative [file dirname $output] $path])"
}

# binding rows of the sign-off run: the corner with the least room and that room
proc worst_corners {} {
    global binding run
    set text "| row | limit | worst corner | value | margin |\n|---|---|---|---|---|\n"
    foreach name $binding {
        set low [field $name min]
        set high [field $name max]
        if {$low eq "" && $high eq ""} {
            continue
        }
        set worst {}
        set values {}
        if {[dict exists $run values $name]} {
            set values [dict get $run values $name]
        } elseif {[dict exists $run samples $name]} {
            dict for {corner samples} [dict get $run samples $name] {
                foreach {sample value} $samples {
                    lappend values "$corner sample $sample" $value
                }
            }
        } elseif {[dict exists $run boxes $name]} {
            set values [list "any" [lindex [dict get $run boxes $name] 1]]
        }
        foreach {place value} $values {
            set rooms {}
            if {$low ne ""} {
                lappend rooms [expr {$value - $low}]
            }
            if {$high ne ""} {
                lappend rooms [expr {$high - $value}]
            }
            set room [tcl::mathfunc::min {*}$rooms]
            if {$worst eq "" || $room < [lindex $worst 2]} {
                set worst [list $place $value $room]
            }
        }
        if {$worst eq ""} {
            continue
        }
        lassign $worst place value room
        set unit [field $name unit]
        append text "| `$name` | [limit $name] | $place | [fmt $value] $unit | [fmt $room] $unit |\n"
    }
    return $text
}

# crossings
lassign [read_table [file join $data crossings.tsv]] crossings_run columns rows
set path [file join $data crossings.tsv]
foreach name {row limit worst_value worst_point margin misses} {
    set crossingColumn($name) [column $path $columns $name]
}
set crossed "| row | limit | worst value | worst point | margin | misses |\n|---|---|---|---|---|---|\n"
set open_misses 0
foreach row $rows {
    set name [lindex $row $crossingColumn(row)]
    if {![dict exists $specs $name]} {
        fail "$path gives $name, which is no row of $cell"
    }
    set stretched [expr {$name in $stretch}]
    if {!$stretched} {
        incr open_misses [lindex $row $crossingColumn(misses)]
    }
    append crossed "| `$name`[expr {$stretched ? " (stretch)" : ""}] | [lindex $row $crossingColumn(limit)] |\
        [lindex $row $crossingColumn(worst_value)] | [lindex $row $crossingColumn(worst_point)] | [lindex $row $crossingColumn(margin)] |\
        [lindex $row $crossingColumn(misses)] |\n"
}

lassign [read_table [file join $data edge_limit.tsv]] edge_run columns rows
set path [file join $data edge_limit.tsv]
if {$edge_run ne $crossings_run} {
    fail "$path comes from $edge_run, the crossings table from $crossings_run"
}
set edge_rows {}
set smallest {}
foreach row $rows {
    lassign [lmap name {process temp mode edge_ns lower_bound} {lindex $row [column $path $columns $name]}] \
        process temp mode edge lower
    if {![finite $edge] || $lower ni {0 1}} {
        fail "$path: cannot read \"[join $row { }]\""
    }
    lappend edge_rows [list $process $temp $mode [expr {$lower ? "at least $edge" : $edge}]]
    if {$smallest eq "" || $edge < [lindex $smallest 0]} {
        set smallest [list $edge $lower]
    }
}
lassign $smallest edge_limit edge_lower
set edge_words [expr {$edge_lower ? "at least $edge_limit ns" : "$edge_limit ns"}]

lassign [read_table [file join $data corners.tsv]] corners_run columns rows
set path [file join $data corners.tsv]
if {$corners_run ne $crossings_run} {
    fail "$path comes from $corners_run, the crossings table from $crossings_run"
}
set named [dict create]
foreach row $rows {
    lassign [lmap name {row process temp vdd value} {lindex $row [column $path $columns $name]}] \
        name process temp vdd value
    if {![finite $value]} {
        fail "$path: cannot read \"[join $row { }]\""
    }
    dict set named "$process, $temp C" $name $value
}
set named_table "| process, temperature | fmax nominal (GHz) | fmax low-power (GHz) | mode changes |\n|---|---|---|---|\n"
dict for {place figures} $named {
    set cells {}
    foreach {name form} {fmax_nominal %.3f fmax_lowpower %.3f mode %s} {
        if {![dict exists $figures $name]} {
            fail "$path has no $name at $place"
        }
        set value [dict get $figures $name]
        if {$name eq "mode"} {
            lappend cells [expr {$value == 1 ? "divides" : "fails"}]
        } else {
            lappend cells [format $form $value]
        }
    }
    append named_table "| $place | [join $cells { | }] |\n"
}

set study "## Crossings\n\n"
append study "`make crossings` runs the divider's rows outside CI at every process of cornerMOSlv.lib\
    (tt, ss, ff, sf, fs) at -40, 27 and 125 C, at the mode's supply and 10 % below and above, on three\
    netlists: the one that signoff extracts, and two that `char/extract.tcl` extracts in the kit's\
    high (hrhc) and low (lrlc) resistance and capacitance styles of Magic. In the low-power mode VNB\
    stays at 0.4 V and VPB is the larger of 0.4 V and VDD - 0.4 V, so that no point leaves the\
    body-pin limits. fmin runs at 125 C only, where the leakage is. Each row's limit is read from the\
    limits file. The margin is the distance to the nearest limit, in the row's unit, and a divides\
    row has a margin of 0 where it divides. From $crossings_run:\n\n$crossed\n"
append study [expr {$open_misses ? "The binding rows miss at $open_misses points, which signoff/pending lists.\n\n" : "Every binding row holds at every point.\n\n"}]
set path [file join $data windows.tsv]
lassign [read_table $path 1] windows_run columns rows
if {$windows_run ne $crossings_run} {
    fail "$path comes from $windows_run, the crossings table from $crossings_run"
}
if {$columns ne {row point window_mhz fmin_mhz}} {
    fail "$path has the columns $columns, not row, point, window_mhz and fmin_mhz"
}
if {[llength $rows]} {
    foreach row $rows {
        if {![finite [lindex $row 2]] || ![finite [lindex $row 3]]} {
            fail "$path: cannot read \"[join $row { }]\""
        }
    }
    append study "The fmin bench runs a list of frequencies above the boundary that its bisection finds,\
        and reports fmin above the highest one that fails. At these points a window fails between the\
        boundary and fmin, so the cell divides below the window and again from fmin up. From\
        $crossings_run:\n\n"
    append study [markdown {row point {fails at (MHz)} {fmin (MHz)}} $rows]\n
} else {
    append study "The fmin bench's list found no window above the boundary at any point.\n\n"
}
append study "The same run took the rows that CI runs at three corners to all seven, on the netlist that\
    signoff extracts, at the mode's supply. From $crossings_run:\n\n$named_table\n"
append study "### Edge limit\n\nThe largest equal rise and fall time (10 to 90 %) at which the cell still\
    divides a 10 MHz clock, searched in both modes at every named corner. Where the top of the search\
    still divided, the figure is a lower bound. From $crossings_run:\n\n"
append study [markdown {process {temperature (C)} mode {edge (ns)}} $edge_rows]
append study "\n[picture edge_limit]\n\n"

# characterisation sweeps
set sweeps {
    fmax_vdd "fmax against supply"
    fmax_bias "fmax against body bias in the low-power mode"
    power_fin "Power against input frequency"
    duty_load "Duty against load"
    body_current "Body current against temperature"
}
append study "## Characterisation\n\n"
append study "`make characterise` sweeps the extracted divider outside CI. Each table names its run.\n\n"
dict for {name title} $sweeps {
    set path [file join $data $name.tsv]
    lassign [read_table $path] sweep_run columns rows notes
    append study "### $title\n\n"
    foreach note $notes {
        append study "- $note\n"
    }
    append study "\nFrom $sweep_run:\n\n[markdown $columns $rows]\n[picture $name]\n\n"
}

# our low-power power at the highest input of the sweep that divides
set path [file join $data power_fin.tsv]
lassign [read_table $path] - columns rows
lassign [lmap name {mode fin_ghz divides power_uw} {column $path $columns $name}] modeAt finAt dividesAt powerAt
set lowpower_fin ""
foreach row $rows {
    if {[lindex $row $modeAt] ne "lowpower" || [lindex $row $dividesAt] != 1} {
        continue
    }
    if {![finite [lindex $row $finAt]] || ![finite [lindex $row $powerAt]]} {
        fail "$path: cannot read \"[join $row { }]\""
    }
    if {$lowpower_fin eq "" || [lindex $row $finAt] > $lowpower_fin} {
        set lowpower_fin [lindex $row $finAt]
        set lowpower_power [lindex $row $powerAt]
    }
}
if {$lowpower_fin eq ""} {
    fail "$path has no low-power point that divides"
}

# the paper, "Low Power Frequency Divider Using Forward Body Bias Technique", section Results,
# Table 1; its output toggles at half the input rate
set paper_output_ghz 2.5
set paper_power_nw 34.55
set paper_vdd 0.8
set floor_ff [expr {$paper_power_nw * 1e-9 / ($paper_vdd ** 2 * $paper_output_ghz * 1e9) * 1e15}]
foreach name {fmax_nominal fmax_lowpower power_3ghz} {
    if {![dict exists $run values $name tt]} {
        fail "the run holds no $name at tt"
    }
}
append study "## Against the paper\n\n"
append study "The paper \"Low Power Frequency Divider Using Forward Body Bias Technique\" (section Results,\
    Table 1) simulated its TSPC divider in a 0.13 um CMOS process without layout. Our figures are at tt\
    and 27 C on the extracted cell into 10 fF, from $made:\n\n"
append study "| circuit | fmax (GHz) | VDD (V) | power |\n|---|---|---|---|\n"
append study "| paper, conventional CMOS | 9 | 1.2 | 175.48 uW |\n"
append study "| paper, forward body bias | 5 | 0.8 | 34.55 nW |\n"
append study "| tspc_div2, nominal mode | [fmt [dict get $run values fmax_nominal tt]] | 1.2 |\
    [fmt [dict get $run values power_3ghz tt]] uW at 3 GHz |\n"
append study "| tspc_div2, low-power mode | [fmt [dict get $run values fmax_lowpower tt]] | 0.8 |\
    $lowpower_power uW at $lowpower_fin GHz |\n\n"
append study "Note that the paper's low-power figure lies below the C V^2 f floor of its own output. At\
    a 5 GHz input the output toggles at $paper_output_ghz GHz, and $paper_power_nw nW at $paper_vdd V\
    charges only [format %.3f $floor_ff] fF at that rate, less than the gate of one minimum transistor.\
    So it cannot include the switching power, and our low-power figures are not comparable with it.\n\n"

append study "## Not measured\n\n"
append study "- Current through the well junctions and parasitic bipolars, which R and C extraction does not\
    have. The body currents are lower bounds.\n"
append study "- Mismatch away from tt and 27 C. The Monte Carlo rows run at the typical corner only.\n"
append study "- Loads other than 5 to 20 fF, and supplies outside the crossings' 10 % steps except in\
    the fmax sweep.\n"
append study "- The edge limit at input frequencies other than 10 MHz.\n"
append study "- Power with the clock stopped, the CLK input capacitance, and the rise and fall times of Q.\n"
append study "- Phase noise and jitter.\n"
append study "- The hrhc and lrlc netlists are our own Magic extractions. signoff extracts in the kit's\
    nominal style only, and its corner's cap setting selects the MIM model, which the divider does not use.\n"
append study "\n"
