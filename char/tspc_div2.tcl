# TSPC divide-by-2 page

set cell tspc_div2
set ports {CLK Q VDD VSS VNB VPB}
set number {([-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)}

# configuration and run
set configuration [read_config $config $root]
foreach table {corner spec} {
    if {![dict exists $configuration $table]} {
        fail "$config has no \[\[$table\]\]"
    }
}
set corners {}
foreach entry [dict get $configuration corner] {
    if {![dict exists $entry name]} {
        fail "$config has a corner without a name"
    }
    lappend corners [dict get $entry name]
}
set report [read_report $signoff]
set origin [run_origin $signoff $root $report]
set run [read_values $signoff $corners]
set made [made_by $origin]

proc fmt {value} {
    return [format %.4g $value]
}

# the cell's rows in the order of the configuration, binding rows first
set specs [dict create]
set binding {}
set stretch {}
foreach spec [dict get $configuration spec] {
    foreach key {name figure} {
        if {![dict exists $spec $key]} {
            fail "$config has a row without a $key"
        }
    }
    set figure [dict get $spec figure]
    if {!([dict exists $spec cell] && [dict get $spec cell] eq $cell) && ![string match $cell.* $figure]} {
        continue
    }
    set name [dict get $spec name]
    if {[dict exists $specs $name]} {
        fail "$config has the row $name twice"
    }
    dict set specs $name $spec
    if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
        lappend stretch $name
    } else {
        lappend binding $name
    }
}
if {[llength $binding] == 0} {
    fail "$config has no binding row of $cell"
}

proc field {name key} {
    global specs
    set spec [dict get $specs $name]
    if {[dict exists $spec $key]} {
        return [dict get $spec $key]
    }
    return {}
}

proc bench {name} {
    return [lindex [split [field $name figure] .] 0]
}

proc rows_of {bench} {
    global specs
    set found {}
    foreach name [dict keys $specs] {
        if {[bench $name] eq $bench} {
            lappend found $name
        }
    }
    return $found
}

# corners that the configuration runs a row at
proc runs {name} {
    global corners
    set wanted [field $name corners]
    if {$wanted eq ""} {
        return $corners
    }
    foreach corner $wanted {
        if {$corner ni $corners} {
            fail "the row $name names the unknown corner $corner"
        }
    }
    return [lmap corner $corners {expr {$corner in $wanted ? $corner : [continue]}}]
}

proc limit {name} {
    set bounds {}
    foreach key {min max} {
        set bound [field $name $key]
        if {$bound ne "" && ![finite $bound]} {
            fail "the row $name has $key = $bound"
        }
        lappend bounds [expr {$bound eq "" ? "" : [format %g $bound]}]
    }
    lassign $bounds low high
    if {$low ne "" && $high ne ""} {
        return "$low to $high"
    } elseif {$low ne ""} {
        return "at least $low"
    } elseif {$high ne ""} {
        return "at most $high"
    }
    return none
}

proc outside {name value} {
    foreach {key test} {min < max >} {
        set bound [field $name $key]
        if {$bound ne "" && [expr "double(\$value) $test double(\$bound)"]} {
            return 1
        }
    }
    return 0
}

# signoff names a run by its corner and conditions, "tt cload=1e-14 vfbb=0.0" in values.csv
# and tt_cload_1e-14_vfbb_0.0 as a folder; the values are compared as numbers
proc place_matches {where corner at} {
    set text [string map {" " _ = _} $where]
    if {![string match ${corner}* $text]} {
        return 0
    }
    set pattern {}
    set keys [lsort [dict keys $at]]
    foreach key $keys {
        append pattern "_${key}_(\[^_\]+)"
    }
    set found [regexp -inline "^$pattern\$" [string range $text [string length $corner] end]]
    if {$found eq ""} {
        return 0
    }
    foreach key $keys value [lrange $found 1 end] {
        set wanted [dict get $at $key]
        if {![finite $value] || ![finite $wanted] || double($value) != double($wanted)} {
            return 0
        }
    }
    return 1
}

proc run_folder {bench corner at} {
    global signoff
    set matches {}
    foreach folder [glob -nocomplain -type d [file join $signoff spec $bench *]] {
        if {[place_matches [file tail $folder] $corner $at]} {
            lappend matches $folder
        }
    }
    if {[llength $matches] != 1} {
        fail "spec/$bench holds [llength $matches] runs at $corner with $at, not one"
    }
    return [lindex $matches 0]
}

# A .param value of a deck, the last one given.
proc deck_parameter {path name} {
    set found {}
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\.param\s} $line]} {
            foreach {- value} [regexp -all -inline -nocase "\\m$name\\s*=\\s*(\\S+)" $line] {
                set found $value
            }
        }
    }
    if {![finite $found] || $found <= 0} {
        fail "$path gives $name no plain positive value"
    }
    return $found
}

# A figure that a log prints as "name = value", or nothing when the log does not print it
proc printed {path log figure} {
    set found [regexp -all -inline -line "^$figure\\s*=\\s*(\\S+)\\s*\$" $log]
    if {[llength $found] > 2} {
        fail "$path prints $figure [expr {[llength $found] / 2}] times, not once"
    }
    if {[llength $found] == 0} {
        return {}
    }
    set value [lindex $found 1]
    if {![finite $value]} {
        fail "$path gives $figure as $value"
    }
    return $value
}

# An edge run as a dict: divides (empty where the bench judged nothing), the applied rise_ns
# and fall_ns, and the deck's rise, fall and fin. The bench judges only a clock whose measured
# edges are within 1 % of the deck's, and says so when they are not.
proc edge_run {name corner} {
    global run
    set folder [run_folder edge $corner [field $name at]]
    set path [file join $folder run.log]
    set log [slurp $path]
    if {[regexp -line -nocase {^.*\merror\M.*$} $log line]} {
        fail "$path reports \"$line\""
    }
    set result [dict create]
    foreach figure {divides rise_ns fall_ns} {
        dict set result $figure [printed $path $log $figure]
    }
    foreach figure {rise_ns fall_ns} {
        if {[dict get $result $figure] eq ""} {
            fail "$path does not print $figure, so the applied edge is unknown"
        }
        if {[dict get $result $figure] <= 0} {
            fail "$path gives $figure as [dict get $result $figure]"
        }
    }
    set deck [file join $folder run.sp]
    foreach key {rise fall fin} {
        dict set result $key [deck_parameter $deck $key]
    }

    set divides [dict get $result divides]
    set off [regexp -line {^edge: the applied edges are off} $log]
    set stored [expr {[dict exists $run values $name $corner] ? [dict get $run values $name $corner] : ""}]
    if {$divides eq ""} {
        if {!$off} {
            fail "$path prints no divides and does not say that the applied edges are off"
        }
        if {$stored ne ""} {
            fail "$path prints no divides, values.csv gives $name at $corner as $stored"
        }
        return $result
    }
    if {$off} {
        fail "$path prints divides and says that the applied edges are off"
    }
    if {$divides != 0 && $divides != 1} {
        fail "$path gives divides as $divides, neither 0 nor 1"
    }
    if {$stored eq "" || $stored != $divides} {
        fail "$path gives divides as $divides, values.csv $name at $corner as [expr {$stored eq "" ? "nothing" : $stored}]"
    }
    foreach {figure key} {rise_ns rise fall_ns fall} {
        set wanted [expr {[dict get $result $key] * 1e9}]
        if {abs([dict get $result $figure] - $wanted) > 0.01 * $wanted} {
            fail "$path judged an applied $figure of [dict get $result $figure], off the deck's $key of [dict get $result $key] s"
        }
    }
    return $result
}

proc ns {seconds} {
    return [format %.4g [expr {$seconds * 1e9}]]
}

# The cell's rows must share one netlist. Signoff picks it by whether the cell has a layout,
# and every bench of the cell holds only the cell, so a mix means values.csv joins two runs.
set used {}
foreach name [dict keys $specs] {
    foreach column {values samples boxes} {
        if {[dict exists $run $column $name]} {
            dict lappend used [dict get $run netlists $name] $name
        }
    }
}
if {[dict size $used] != 1} {
    set groups [lsort -integer -index 0 [lmap {key names} $used {list [llength $names] $key $names}]]
    set found [lmap group [lrange $groups 0 end-1] {
        lassign $group - key names
        expr {"[words $names] on the $key"}
    }]
    lassign [lindex $groups end] count key
    lappend found "the other $count rows on the $key"
    fail "values.csv holds the rows of $cell on [dict size $used] netlists, not one: [words $found]"
}
set netlist [dict keys $used]
set labels {layout extracted schematic schematic}

# Area from the bounding box row. Without it the report must say that the cell has no layout.
proc area_of {name} {
    global cell run report
    set figure $cell.area_um2
    set said {}
    if {[dict exists $report figures $figure]} {
        set said [dict get $report figures $figure]
        if {![finite $said] || $said <= 0} {
            fail "report.json gives $figure as $said"
        }
    }
    foreach column {values samples} {
        if {[dict exists $run $column $name]} {
            fail "values.csv holds $name at a corner, not on the bounding box of $cell"
        }
    }
    if {[dict exists $run boxes $name]} {
        lassign [dict get $run boxes $name] box area
        if {$box ne $cell} {
            fail "values.csv gives $name on the bounding box of $box, not of $cell"
        }
        if {$area <= 0} {
            fail "values.csv gives $name as $area"
        }
        if {$said ne "" && double($said) != double($area)} {
            fail "report.json gives $figure as $said, values.csv $name as $area"
        }
        return $area
    }
    if {$said ne ""} {
        fail "values.csv has no $name, while report.json gives $figure as $said"
    }
    set told 0
    if {[dict exists $report checks spec items]} {
        foreach item [dict get $report checks spec items] {
            if {[dict exists $item name] && [dict get $item name] eq $name && [dict exists $item text]} {
                set told [string match "*$cell has no layout yet*" [dict get $item text]]
            }
        }
    }
    if {!$told} {
        fail "values.csv has no $name and report.json does not say that $cell has no layout"
    }
    return {}
}
set area_row {}
set area {}

# edge runs, read before the results so that a run that judged nothing shows there
set edge_rows [rows_of edge]
if {[llength $edge_rows] == 0} {
    fail "the configuration has no edge row"
}
set edges [dict create]
foreach name $edge_rows {
    foreach corner [runs $name] {
        dict set edges $name $corner [edge_run $name $corner]
    }
}

# one table row a spec row, one cell a corner
set misses [dict create]
set lines [dict create]
foreach name [concat $binding $stretch] {
    set at [field $name at]
    set wanted [runs $name]
    set count [field $name samples]
    set label [dict get $labels [expr {[dict exists $run netlists $name] ? [dict get $run netlists $name] : $netlist}]]
    foreach column {values samples} {
        if {![dict exists $run $column $name]} {
            continue
        }
        if {($column eq "samples") != ($count ne "")} {
            fail "values.csv holds $name [expr {$count eq "" ? "with" : "without"}] samples"
        }
        foreach corner [dict keys [dict get $run $column $name]] {
            if {$corner ni $wanted} {
                fail "values.csv holds $name at $corner, which the configuration does not run"
            }
            set where [dict get $run places $name $corner]
            if {![place_matches $where $corner $at]} {
                fail "values.csv holds $name at \"$where\", not at $corner with $at"
            }
        }
    }

    set cells {}
    if {[field $name figure] eq "$cell.area_um2"} {
        # corner-free, so it stands under the first corner
        if {$area_row ne ""} {
            fail "the configuration has two area rows of $cell, $area_row and $name"
        }
        set area_row $name
        set area [area_of $name]
        if {$area ne ""} {
            set cells [list [fmt $area]]
            set label layout
            if {[outside $name $area]} {
                dict set misses $name [list $name]
            }
        } else {
            set cells [list "no layout yet"]
            set label ""
        }
        lappend cells {*}[lrepeat [expr {[llength $corners] - 1}] ""]
    } elseif {[dict exists $run boxes $name]} {
        fail "values.csv gives $name on a bounding box, which is no area row of $cell"
    } else {
        foreach corner $corners {
            if {$corner ni $wanted} {
                lappend cells "not run"
            } elseif {$count ne ""} {
                if {![dict exists $run samples $name $corner]} {
                    fail "values.csv has no $name at $corner"
                }
                set drawn [dict get $run samples $name $corner]
                set numbers {}
                for {set sample 1} {$sample <= $count} {incr sample} {
                    lappend numbers $sample
                }
                if {[lsort -integer [dict keys $drawn]] ne $numbers} {
                    fail "values.csv holds samples [lsort -integer [dict keys $drawn]] of $name at $corner, not 1 to $count"
                }
                set sorted [lsort -real [dict values $drawn]]
                set low [lindex $sorted 0]
                set high [lindex $sorted end]
                if {$low == $high} {
                    lappend cells "[fmt $low] in all $count samples"
                } else {
                    lappend cells "[fmt $low] to [fmt $high] over $count samples"
                }
                set failing 0
                foreach value $sorted {
                    incr failing [outside $name $value]
                }
                if {$failing} {
                    dict lappend misses $name "$name at $corner ($failing of $count samples)"
                }
            } elseif {[dict exists $run values $name $corner]} {
                set value [dict get $run values $name $corner]
                lappend cells [fmt $value]
                if {[outside $name $value]} {
                    dict lappend misses $name "$name at $corner"
                }
            } elseif {[bench $name] eq "edge" && [dict get $edges $name $corner divides] eq ""} {
                lappend cells "not judged"
                dict lappend misses $name "$name at $corner (not judged, because the applied edges were off)"
            } else {
                fail "values.csv has no $name at $corner"
            }
        }
    }
    set unit [expr {[dict exists $run units $name] ? [dict get $run units $name] : [field $name unit]}]
    dict set lines $name "| $name | [field $name about] | [limit $name] | $unit | $label | [join $cells { | }] |"
}

if {$area_row eq ""} {
    fail "the configuration has no area row of $cell"
}

# a results table with the corners that its rows leave out
proc results {names {intro ""}} {
    global corners lines misses run netlist made
    set text "${intro}From $made:\n\n"
    append text "| row | figure | limit | unit | netlist | [join $corners { | }] |\n"
    append text "|---|---|---|---|---|[string repeat ---| [llength $corners]]\n"
    foreach name $names {
        append text [dict get $lines $name] \n
    }
    set groups [dict create]
    foreach name $names {
        set wanted [field $name corners]
        if {$wanted eq ""} {
            continue
        }
        set reason [field $name reason]
        if {$reason eq ""} {
            fail "the row $name runs at fewer corners and gives no reason"
        }
        dict lappend groups [list $wanted $reason] $name
    }
    if {[dict size $groups]} {
        append text "\nThe configuration runs some rows at fewer corners, and leaves the others out:\n\n"
        dict for {key group} $groups {
            lassign $key wanted reason
            append text "- [words $group] at [words $wanted] only, with the reason \"$reason\".\n"
        }
    }
    set missed {}
    foreach name $names {
        if {[dict exists $misses $name]} {
            lappend missed {*}[dict get $misses $name]
        }
    }
    if {[llength $missed]} {
        append text "\nOutside the limit: [words $missed].\n"
    } else {
        append text "\nEvery value that has a limit meets it.\n"
    }

    # no well junctions in either netlist
    foreach name $names {
        if {[bench $name] ne "bias"} {
            continue
        }
        set source [expr {[dict exists $run netlists $name] ? [dict get $run netlists $name] : $netlist}]
        set missing [dict get {layout "R and C extraction has" schematic "the schematic has"} $source]
        append text "\nThe $name figure is a lower bound on the current of the body-bias pins, because\
            $missing no well junctions or parasitic bipolars.\n"
    }
    return $text
}

# clock edge: one cell a run, with the edges that the bench measured on the applied clock
proc verdict {divides} {
    if {$divides eq ""} {
        return "not judged"
    }
    return [expr {$divides == 1 ? "divides" : "does not divide"}]
}

set edge_corners {}
foreach corner $corners {
    foreach name $edge_rows {
        if {$corner in [runs $name] && $corner ni $edge_corners} {
            lappend edge_corners $corner
        }
    }
}
set frequencies {}
set shapes [dict create]
set edge_table "| row | [join $edge_corners { | }] |\n|---|[string repeat ---| [llength $edge_corners]]\n"
foreach name $edge_rows {
    set cells {}
    foreach corner $edge_corners {
        if {$corner ni [runs $name]} {
            lappend cells "not run"
            continue
        }
        set edge [dict get $edges $name $corner]
        set shape [list [dict get $edge rise] [dict get $edge fall]]
        if {[dict exists $shapes $name] && [dict get $shapes $name] ne $shape} {
            fail "the edge runs of $name set the rise and fall [dict get $shapes $name] and $shape"
        }
        dict set shapes $name $shape
        lappend frequencies [dict get $edge fin]
        lappend cells "[verdict [dict get $edge divides]], [fmt [dict get $edge rise_ns]] / [fmt [dict get $edge fall_ns]]"
    }
    append edge_table "| $name | [join $cells { | }] |\n"
}
set frequencies [lsort -unique -real $frequencies]
if {[llength $frequencies] != 1} {
    fail "the edge runs clock at [words $frequencies] Hz, not at one frequency"
}
set clock_mhz [format %g [expr {[lindex $frequencies 0] / 1e6}]]

# a condition of the row's runs, and its input frequency in words
proc condition {name key} {
    set at [field $name at]
    if {![dict exists $at $key] || ![finite [dict get $at $key]]} {
        fail "the row $name sets no $key"
    }
    return [dict get $at $key]
}

proc ghz {name} {
    return "[format %g [expr {[condition $name fin] / 1e9}]] GHz"
}

# the rows' mode from their body bias, as the bench takes it
proc mode_of {name} {
    set at [field $name at]
    if {[dict exists $at vfbb] && [dict get $at vfbb] != 0} {
        return low-power
    }
    return nominal
}

# Edge shapes in words. A slow rise and a slow fall of the same time, each with the same fast
# other edge, read as one phrase.
proc shape_words {shapes} {
    set phrases {}
    set done {}
    foreach shape $shapes {
        lassign $shape rise fall
        if {$shape in $done} {
            continue
        }
        if {$rise == $fall} {
            lappend phrases "a [ns $rise] ns rise and fall"
        } elseif {[list $fall $rise] in $shapes} {
            set slow [expr {max($rise, $fall)}]
            set fast [expr {min($rise, $fall)}]
            lappend phrases "a [ns $slow] ns rise or fall alone (the other edge [ns $fast] ns)"
            lappend done [list $fall $rise]
        } else {
            lappend phrases "a [ns $rise] ns rise and a [ns $fall] ns fall"
        }
        lappend done $shape
    }
    return [words [lmap phrase $phrases {string cat "with " $phrase}]]
}

# The CLK function: the shapes that divided wherever they ran, by the modes and corners they
# cover, then each row that did not divide somewhere.
set covered [dict create]
set failures {}
foreach name $edge_rows {
    set missed {}
    set unjudged {}
    foreach corner [runs $name] {
        set divides [dict get $edges $name $corner divides]
        if {$divides eq ""} {
            lappend unjudged $corner
        } elseif {$divides != 1} {
            lappend missed $corner
        }
    }
    set shape [dict get $shapes $name]
    if {[llength $missed] == 0 && [llength $unjudged] == 0} {
        dict lappend covered $shape $name
        continue
    }
    set parts {}
    if {[llength $missed]} {
        lappend parts "does not divide at [words $missed]"
    }
    if {[llength $unjudged]} {
        lappend parts "is not judged at [words $unjudged] (the applied edges were off)"
    }
    set rest [expr {[llength [runs $name]] - [llength $missed] - [llength $unjudged]}]
    if {$rest > 0} {
        lappend parts "divides at the other [expr {$rest == 1 ? "corner" : "corners"}]"
    }
    lappend failures "In [mode_of $name] mode [shape_words [list $shape]] ($name), it [words $parts]."
}
set scopes [dict create]
dict for {shape names} $covered {
    set modes [lsort -unique [lmap name $names {mode_of $name}]]
    set where $corners
    foreach name $names {
        set where [lmap corner $where {expr {$corner in [runs $name] ? $corner : [continue]}}]
    }
    set modes [expr {[llength $modes] == 2 ? "in both modes" : "in [lindex $modes 0] mode"}]
    set where [expr {$where eq $corners ? "at every corner" : "at [words $where]"}]
    dict lappend scopes "$where $modes" $shape
}
set clock "clock, full swing, 50 % duty, edge times from 10 to 90 %."
dict for {scope group} $scopes {
    append clock " Divides at $clock_mhz MHz [shape_words $group], $scope."
}
if {[llength $failures]} {
    append clock " [join $failures { }]"
}

# mode changes, from the printed lines of each mode run
set mode_rows [rows_of mode]
if {[llength $mode_rows] != 1} {
    fail "the configuration has [llength $mode_rows] mode rows, not one"
}
set mode [lindex $mode_rows 0]
set mode_table "| corner | divides in low-power mode | divides in nominal mode, before and after | peak VNB current (uA) | peak VPB current (uA) |\n|---|---|---|---|---|\n"
set netlists {}
foreach corner [runs $mode] {
    set folder [run_folder mode $corner [field $mode at]]
    set path [file join $folder run.log]
    set log [slurp $path]
    set printed [dict create]
    foreach figure {divides divides_lowpower divides_nominal ivnb_peak_ua ivpb_peak_ua} {
        set found [regexp -all -inline -line "^$figure\\s*=\\s*(\\S+)\\s*\$" $log]
        if {[llength $found] != 2} {
            fail "$path prints $figure [expr {[llength $found] / 2}] times, not once"
        }
        set value [lindex $found 1]
        if {![finite $value]} {
            fail "$path gives $figure as $value"
        }
        dict set printed $figure $value
    }
    foreach figure {divides divides_lowpower divides_nominal} {
        if {[dict get $printed $figure] != 0 && [dict get $printed $figure] != 1} {
            fail "$path gives $figure as [dict get $printed $figure], neither 0 nor 1"
        }
    }
    if {[dict get $printed divides] != [dict get $printed divides_lowpower] * [dict get $printed divides_nominal]} {
        fail "$path gives divides as [dict get $printed divides], not the product of both modes"
    }
    if {![dict exists $run values $mode $corner]} {
        fail "values.csv has no $mode at $corner"
    }
    if {[dict get $run values $mode $corner] != [dict get $printed divides]} {
        fail "$path gives divides as [dict get $printed divides], values.csv $mode at $corner as [dict get $run values $mode $corner]"
    }
    set answer {0 no 1 yes}
    append mode_table "| $corner | [dict get $answer [expr {int([dict get $printed divides_lowpower])}]] |\
        [dict get $answer [expr {int([dict get $printed divides_nominal])}]] |\
        [fmt [dict get $printed ivnb_peak_ua]] | [fmt [dict get $printed ivpb_peak_ua]] |\n"
    lappend netlists [file join $folder cells.spice]
}

# the port table's pins against the simulated cell
set text [regsub -all {\n\+} [slurp [lindex $netlists 0]] " "]
if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text - pins]} {
    fail "[lindex $netlists 0] holds no .subckt $cell"
}
set pins [lsearch -all -inline -not [string toupper $pins] *=*]
if {[lsort $pins] ne [lsort $ports]} {
    fail "$cell has the pins $pins in [lindex $netlists 0], the page [join $ports]"
}

# cross-check texts: every line one of the patterns, then a passing summary
proc xcheck_lines {name prefix patterns} {
    global xcheck
    set path [file join $xcheck $name]
    set lines [split [string trimright [slurp $path] \n] \n]
    if {![regexp "^$prefix: (\[0-9\]+) passed, 0 failed\$" [lindex $lines end] - count]} {
        fail "$path does not end in a passing summary"
    }
    set parsed {}
    foreach line [lrange $lines 0 end-1] {
        set groups {}
        foreach {kind pattern} $patterns {
            set groups [regexp -inline -- $pattern $line]
            if {$groups ne ""} {
                lappend parsed [list $kind {*}[lrange $groups 1 end]]
                break
            }
        }
        if {$groups eq ""} {
            fail "$path: cannot read \"$line\""
        }
    }
    return [list $parsed $count]
}

proc numbers {path args} {
    foreach value $args {
        if {![finite $value]} {
            fail "$path holds $value, not a finite number"
        }
    }
}

# A figure that a cross-check quotes from signoff must be the run's own, to its printed digits.
proc agree {path name corner printed form netlist} {
    global run
    if {![dict exists $run values $name $corner]} {
        fail "$path quotes $name at $corner, which values.csv does not hold"
    }
    set value [format $form [dict get $run values $name $corner]]
    if {$value ne $printed || [dict get $run netlists $name] ne $netlist} {
        fail "$path quotes $name at $corner as $printed on the $netlist, values.csv gives $value on the [dict get $run netlists $name]"
    }
}

foreach name {power_3ghz duty_3ghz tcq_3ghz} {
    if {![dict exists $specs $name]} {
        fail "the configuration has no row $name"
    }
}

# power
set path [file join $xcheck power.txt]
lassign [xcheck_lines power.txt power [list power "^power (\\w+): $number uW here over (\[0-9\]+) input periods of $number ps, $number uW from signoff on the (schematic|layout), $number % apart\$"]] found count
if {[llength $found] != 1 || $count != 1} {
    fail "$path holds [llength $found] power figures and $count passes, not one"
}
lassign [lindex $found 0] - corner own periods period theirs checked apart
numbers $path $own $period $theirs $apart
agree $path power_3ghz $corner $theirs %.3f $checked
set power "`xcheck/power.py` integrated the power that VDD, VNB and VPB deliver over the judged window\
    of the 3 GHz run at $corner in $made, from its raw file: $own uW over $periods input periods of $period ps,\
    against $theirs uW from signoff, $apart % apart. The two must agree within 1 %.\n"

# duty
set path [file join $xcheck duty.txt]
lassign [xcheck_lines duty.txt duty [list \
    corner "^duty (\\w+): $number % here, $number % from signoff on the (schematic|layout), $number points apart\$" \
    worst "^duty worst: (\\w+), $number points apart, tolerance $number\$"]] found count
set duties [dict create]
set worst {}
foreach item $found {
    if {[lindex $item 0] eq "worst"} {
        if {$worst ne ""} {
            fail "$path names its worst corner twice"
        }
        set worst [lrange $item 1 end]
        numbers $path {*}[lrange $worst 1 end]
        continue
    }
    lassign $item - corner own theirs checked apart
    numbers $path $own $theirs $apart
    if {[dict exists $duties $corner]} {
        fail "$path gives $corner twice"
    }
    agree $path duty_3ghz $corner $theirs %.4f $checked
    dict set duties $corner [list $own $theirs $apart]
}
if {[lsort [dict keys $duties]] ne [lsort [runs duty_3ghz]] || $count != [dict size $duties]} {
    fail "$path passes $count of the corners [dict keys $duties], not the corners [runs duty_3ghz]"
}
if {$worst eq ""} {
    fail "$path names no worst corner"
}
lassign $worst worst_corner worst_apart tolerance
set largest [tcl::mathfunc::max {*}[lmap {key item} $duties {lindex $item 2}]]
if {![dict exists $duties $worst_corner] || [lindex [dict get $duties $worst_corner] 2] != $worst_apart || $worst_apart != $largest} {
    fail "$path names $worst_corner as its worst corner at $worst_apart points, while the largest difference is $largest points"
}
set duty "`xcheck/duty.py` measured duty at 3 GHz from the crossings of Q in the raw file of each corner's run\
    in $made:\n\n"
append duty "| corner | here (%) | signoff (%) | apart (points) |\n|---|---|---|---|\n"
foreach corner $corners {
    if {[dict exists $duties $corner]} {
        append duty "| $corner | [join [dict get $duties $corner] { | }] |\n"
    }
}
append duty "\nThe largest difference is $worst_apart points ($worst_corner), against a tolerance of $tolerance points.\n"

# clock to Q at every corner it runs
set tcq_corners [runs tcq_3ghz]
set delays {}
foreach corner $corners {
    if {$corner ni $tcq_corners} {
        lappend delays "not run"
    } else {
        lappend delays [fmt [dict get $run values tcq_3ghz $corner]]
    }
}
set tcq "The delay from a CLK rising edge to the Q rising edge that it causes, at [ghz tcq_3ghz]\
    in [mode_of tcq_3ghz] mode into [format %g [expr {[condition tcq_3ghz cload] * 1e15}]] fF, is the row tcq_3ghz of $made:\n\n"
append tcq "| | [join $corners { | }] |\n|---|[string repeat ---| [llength $corners]]\n"
append tcq "| Q rising (ps) | [join $delays { | }] |\n"

set path [file join $xcheck tcq.txt]
lassign [xcheck_lines tcq.txt tcq [list tcq "^tcq (\\w+): Q rising $number ps and falling $number ps after the late clock edges that caused them, $number ps from signoff on the (schematic|layout)\$"]] found count
if {[llength $found] != 1 || $count != 1} {
    fail "$path holds [llength $found] clock-to-Q figures and $count passes, not one"
}
lassign [lindex $found 0] - corner rising falling theirs checked
numbers $path $rising $falling $theirs
agree $path tcq_3ghz $corner $theirs %.2f $checked
set tcq_check "`xcheck/tcq.py` ran the 3 GHz testbench at $corner a second time with two clock edges\
    a sixteenth of a period late, and took the Q edges that moved with them. Q rose $rising ps and fell\
    $falling ps after the late clock edges that caused them, against $theirs ps from signoff in $made.\
    The rising delays must agree within 5 ps.\n"

# fmax brackets
set path [file join $xcheck edge_count.txt]
lassign [xcheck_lines edge_count.txt edge-count [list search "^edge-count (\\w+) (\\w+): fmax $number GHz from signoff on the (schematic|layout); fmax_pass\\.raw at $number GHz \\((.+)\\); fmax_fail\\.raw at $number GHz \\((.+)\\)\$"]] found count
set brackets [dict create]
foreach item $found {
    lassign $item - name corner fmax checked low passing high failing
    numbers $path $fmax $low $high
    if {[dict exists $brackets $name $corner]} {
        fail "$path gives $name at $corner twice"
    }
    if {![dict exists $specs $name] || [bench $name] ne "fmax"} {
        fail "$path names $name, which is not an fmax row of $cell"
    }
    agree $path $name $corner $fmax %.6g $checked
    dict set brackets $name $corner [list $fmax "$low GHz: $passing" "$high GHz: $failing"]
}
set searches 0
foreach name [rows_of fmax] {
    foreach corner [runs $name] {
        if {![dict exists $brackets $name $corner]} {
            fail "$path does not judge $name at $corner"
        }
        incr searches
    }
}
if {$searches != [llength $found] || $count != $searches} {
    fail "$path passes $count of [llength $found] searches, not the $searches of the fmax rows"
}
set bracket "`xcheck/edge_count.py` judged both raw files that each fmax search of $made keeps, the\
    highest dividing and the lowest failing input frequency, by the testbench's own rule:\n\n"
append bracket "| row | corner | fmax (GHz) | highest dividing run | lowest failing run |\n|---|---|---|---|---|\n"
foreach name [rows_of fmax] {
    foreach corner [runs $name] {
        append bracket "| $name | $corner | [join [dict get $brackets $name $corner] { | }] |\n"
    }
}

# body current
set path [file join $xcheck body_current.txt]
lassign [xcheck_lines body_current.txt body-current [list \
    run "^body-current run: $cell at (.+) on \\S+, section (\\S+) of \\S+, (\\w+) measured by signoff on the (schematic|layout) netlist\$" \
    pin "^body-current clock (low|high): I\\((VNB|VPB)\\) $number nA simulated, $number nA by hand \\(ideal $number, SRH $number\\), $number % apart\$" \
    figures "^body-current figures: ivnb_na $number, ivpb_na $number and ibias_ua $number by hand, (\\w+) $number uA in values.csv\$"]] found count
set kinds [lmap item $found {lindex $item 0}]
if {[llength [lsearch -all $kinds run]] != 1 || [llength [lsearch -all $kinds figures]] != 1 || $count != 1} {
    fail "$path does not hold one run, one figures line and one pass"
}
set currents [dict create]
foreach item $found {
    switch [lindex $item 0] {
        run {
            lassign $item - where section name checked
        }
        pin {
            lassign $item - level pin simulated hand ideal recombination apart
            numbers $path $simulated $hand $ideal $recombination $apart
            if {[dict exists $currents $level $pin]} {
                fail "$path gives I($pin) with the clock $level twice"
            }
            dict set currents $level $pin [list $simulated $hand $ideal $recombination $apart]
        }
        figures {
            lassign $item - ivnb ivpb ibias quoted bias
            numbers $path $ivnb $ivpb $ibias $bias
        }
    }
}
set pairs 0
dict for {level pins} $currents {
    incr pairs [dict size $pins]
}
if {[dict size $currents] != 2 || $pairs != 4} {
    fail "$path does not give both pins at both clock levels"
}
set corner [lindex [split $where " "] 0]
if {$quoted ne $name || ![dict exists $specs $name] || ![place_matches $where $corner [field $name at]]} {
    fail "$path checks $name at \"$where\", not a row of $cell at its conditions"
}
agree $path $name $corner $bias %g $checked
set body "`xcheck/body_current.py` calculated the DC current of each body pin by hand from the kit's junction\
    model (section $section) with the device areas of the netlist, for the run of $name at $corner\
    ([lrange [split $where " "] 1 end]) in $made. Currents are signed, in nA:\n\n"
append body "| clock | pin | simulated | by hand | ideal diode | recombination | apart (%) |\n|---|---|---|---|---|---|---|\n"
foreach level {low high} {
    foreach pin {VNB VPB} {
        append body "| $level | $pin | [join [dict get $currents $level $pin] { | }] |\n"
    }
}
append body "\nBy hand the bench's figures are ivnb_na $ivnb, ivpb_na $ivpb and ibias_ua $ibias, against\
    $name $bias uA from signoff. Note that this is a lower bound on the body current,\
    because R and C extraction has no well junctions or parasitic bipolars.\n"

# layout, linked from the page's own folder
proc relative {folder path} {
    set from [file split [file normalize $folder]]
    set to [file split [file normalize $path]]
    set shared 0
    while {$shared < [llength $from] && $shared < [llength $to] && [lindex $from $shared] eq [lindex $to $shared]} {
        incr shared
    }
    return [join [concat [lrepeat [expr {[llength $from] - $shared}] ..] [lrange $to $shared end]] /]
}

if {$area eq ""} {
    set layout "The run simulated the cell before it had a layout, so there is no layout to show.\n"
} else {
    if {[catch {open $picture rb} handle]} {
        fail "cannot read the layout picture $picture"
    }
    set signature [read $handle 8]
    close $handle
    if {$signature ne "\x89PNG\r\n\x1a\n"} {
        fail "$picture is not a PNG picture"
    }
    set bound [limit $area_row]
    if {$bound eq "none"} {
        set judged "and has no limit"
    } else {
        set judged "[expr {[outside $area_row $area] ? "outside" : "within"}] the specification's limit of $bound um2"
    }
    set layout "!\[layout of $cell\]([relative [file dirname $output] $picture])\n\n"
    append layout "The cell is one row of columns: the clock buffer, the three TSPC stages and the output\
        buffer. Their NMOS parts share one isolated p-well, whose NWell ring reaches over the PMOS parts\
        and is on VPB. nBuLay lies under all NWell, and a P+ guard ring on VSS encloses the cell. The nets\
        between columns run on Metal3. The picture was drawn from build/gds/tspc_div2.gds by\
        `make layout-png`.\n\n"
    append layout "The bounding box, guard ring included, is [fmt $area] um2, $judged. This is the\
        $area_row row of $made.\n"
}

# divides rows that state where the cell must not divide
proc negatives {} {
    global specs
    set text {}
    foreach name [dict keys $specs] {
        if {[string match *.divides [field $name figure]] && [field $name max] ne "" && [field $name max] < 1} {
            append text " The row $name has the limit [limit $name], because it states a case in which\
                the cell must not divide."
        }
    }
    return $text
}

source [file join [file dirname [info script]] tspc_div2_study.tcl]
append clock " The search of `make crossings` at 10 MHz divided with equal edges of $edge_words at every\
    named corner in both modes."

# CLK duty, which every testbench holds at 50 %
set duty_ghz [ghz duty_3ghz]
append clock " Every row is measured with a 50 % CLK. At the ss corners the output duty at $duty_ghz in\
    [mode_of duty_3ghz] mode follows the CLK duty. A CLK a few points from 50 % puts it outside\
    [limit duty_3ghz] [field duty_3ghz unit] (duty_3ghz), and further off the cell stops dividing $duty_ghz."

# page
if {$netlist eq "layout"} {
    set simulated "Every figure on this page was simulated on the netlist that Magic extracted from the layout,\
        with its wire resistance and capacitance."
} else {
    set simulated "Every figure on this page was simulated on the schematic netlist, because the cell has no\
        layout yet, so no wiring is included."
}
set text "# TSPC divide-by-2\n\n"
append text "`$cell` divides its clock by two with a true single-phase clock (TSPC) flip-flop, buffered at the\
    clock input and at Q, and runs in a nominal mode at 1.2 V or in a low-power mode at 0.8 V with 0.4 V\
    of forward body bias, set only by the voltages on its pins. $simulated Generated by\
    `char/datasheet.tcl` from $made (verdict [dict get $report verdict]) and the cross-checks of that run.\
    [origin_note $origin]\n\n"

append text "## Ports\n\nCLK is stated for the clock edges applied in $made, which are listed under Clock edge.\n\n"
append text "| port | direction | function |\n|---|---|---|\n"
append text "| CLK | input | $clock |\n"
append text "| Q | output | divided clock, buffered |\n"
append text "| VDD | supply | 1.2 V nominal, 0.8 V low-power |\n"
append text "| VSS | ground | ground and substrate |\n"
append text "| VNB | bias | NMOS bodies (isolated p-well), 0 V nominal, 0.4 V low-power, at most 0.4 V above VSS and never above VPB |\n"
append text "| VPB | bias | PMOS bodies and the isolation ring (NWell), VDD nominal, 0.4 V low-power, at most 0.4 V below VDD |\n\n"

append text "### Clock edge\n\n"
append text "A slow clock edge leaves the clocked NMOS and PMOS devices conducting together, which the input\
    buffer avoids. The edge testbench clocks the cell at $clock_mhz MHz with linear rise and fall ramps of each\
    row's 10 to 90 % times, measures both edges on the applied clock, and judges the division only when\
    they are within 1 % of the row's. Each cell gives the verdict and the measured rise / fall in ns,\
    from $made:\n\n$edge_table\n"
append text "The largest edge at which the cell still divides is searched by `make crossings`, outside the\
    sign-off run, and given under Crossings.\n\n"

append text "### Clock to Q\n\n$tcq\n"

append text "### Bias order\n\n"
append text "The body pins are junctions. At every moment, power-up and mode changes included, VDD - VPB and\
    VNB - VSS must stay at or below 0.4 V, and VNB must stay at or below VPB. Going into the low-power\
    mode, VDD comes down to 0.8 V before VPB comes down to 0.4 V. Going back, VPB rises to 1.2 V before\
    VDD does. The mode bench ramps the pins in this order at a 0.5 GHz input and judges the division in\
    each mode. Its peak body currents during the ramps are averaged over one input period, so that the\
    charge moved by every clock edge cancels. From the runs of the row $mode in $made:\n\n$mode_table\n"

append text "## Layout\n\n$layout\n"

append text "## Results\n\n"
append text "Each value is the row's figure at one corner. A divides figure is 1 where the output\
    divides the input by two and 0 where it does not, as the testbench judges it. The fmin search covers\
    1 to 100 MHz, so an fmin of 1 means that the cell still divides at 1 MHz. Monte Carlo rows give\
    the range over their mismatch samples. The area is the bounding box including the guard ring,\
    which does not depend on the corner.[negatives]\n\n"
append text "### Binding rows\n\n[results $binding]\n"
append text "The corner with the least room in each binding row that has a limit, from $made:\n\n[worst_corners]\n"
append text "### Stretch rows\n\n[results $stretch {These rows are measured and printed and gate nothing. }]\n"

append text $study
append text "## Cross-checks\n\nThe cross-checks come from `make xcheck`, which reads the same run.\n\n"
append text "### Power\n\n$power\n### Duty\n\n$duty\n### Clock to Q\n\n$tcq_check\n### fmax brackets\n\n$bracket\n"
append text "### Body current\n\n$body"

write_page $output $text
