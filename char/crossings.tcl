# make crossings: the divider's benches on its extracted netlists at the crossings of process,
# temperature, supply and extraction corner, and the judge of their figures against the limits file

set root [file dirname [file dirname [file normalize [info script]]]]
set program crossings
source [file join $root char readers.tcl]

# Crossed cases. Each takes its conditions and limits from rows of the limits file, and runs at
# every process and temperature of its corners, at the row's supply and 10 % below and above. The
# fmin cases run at the hottest temperature only, where the leakage is.
set gridCases {
    divide_nominal {bench divide rows {nominal_3ghz duty_3ghz power_3ghz} temperatures all}
    divide_lowpower {bench divide rows {lowpower_500mhz} temperatures all}
    divide_2ghz {bench divide rows {lowpower_2ghz} temperatures all}
    fmin_nominal {bench fmin rows {fmin_nominal} temperatures hottest}
    fmin_lowpower {bench fmin rows {fmin_lowpower} temperatures hottest}
}

# Cases at the named corners only, on signoff's netlist: own rows of signoff/hantile.toml, and the
# edge search at 10 MHz, where equal edges up to 40 ns fit
set cornerCases {
    fmax_nominal {bench fmax row fmax_nominal figures fmax_ghz}
    fmax_lowpower {bench fmax row fmax_lowpower figures fmax_ghz}
    mode {bench mode row mode figures divides}
    edge_nominal {bench edge_limit at {fin 10e6 cload 1e-14 vfbb 0.0} figures {edge_ns edge_lower_ns}}
    edge_lowpower {bench edge_limit at {fin 10e6 cload 1e-14 vdd 0.8 vfbb 0.4} figures {edge_ns edge_lower_ns}}
}

# The netlist signoff is the one that signoff extracts, in the kit's nominal style; hrhc and lrlc
# are the kit's high and low resistance and capacitance styles, extracted by char/extract.tcl
set netlists {signoff hrhc lrlc}
set supplySteps {0.9 1.0 1.1}

proc parse_toml {path} {
    if {[catch {toml::parse [slurp $path]} tables]} {
        fail "cannot read $path: $tables"
    }
    return $tables
}

proc plain {typed} {
    lassign $typed type value
    if {$type eq "array"} {
        return [lmap item $value {lindex $item 1}]
    }
    if {$type eq "table"} {
        set result {}
        dict for {key item} $value {
            dict set result $key [lindex $item 1]
        }
        return $result
    }
    return $value
}

# corners as {name process temp vdd}, and rows by name, each a dict of plain values
proc read_limits {path} {
    set corners {}
    set rows {}
    foreach table [parse_toml $path] {
        lassign $table header kind values
        set entry {}
        dict for {key typed} $values {
            dict set entry $key [plain $typed]
        }
        if {$header eq "corner"} {
            foreach key {name process temp vdd} {
                if {![dict exists $entry $key]} {
                    fail "$path has a corner without $key"
                }
            }
            lappend corners [list [dict get $entry name] [dict get $entry process] \
                [dict get $entry temp] [dict get $entry vdd]]
        } elseif {$header eq "spec"} {
            if {![dict exists $entry name]} {
                fail "$path has a row without a name"
            }
            dict set rows [dict get $entry name] $entry
        }
    }
    if {![llength $corners]} {
        fail "$path has no corner"
    }
    return [list $corners $rows]
}

proc processes {corners} {
    set result {}
    foreach corner $corners {
        set process [lindex $corner 1]
        if {$process ni $result} {
            lappend result $process
        }
    }
    return $result
}

proc temperatures {corners which} {
    set result [lsort -real -unique [lmap corner $corners {lindex $corner 2}]]
    if {$which eq "hottest"} {
        return [list [lindex $result end]]
    }
    return $result
}

# the first corner of a process, which names it to signoff sim
proc corner_of {corners process} {
    foreach corner $corners {
        if {[lindex $corner 1] eq $process} {
            return [lindex $corner 0]
        }
    }
    fail "no corner has the process $process"
}

proc volts {value} {
    return [format %.4g $value]
}

# the conditions of a case's rows, which must agree
proc case_conditions {rows name case} {
    set conditions {}
    set first ""
    foreach row [dict get $case rows] {
        if {![dict exists $rows $row]} {
            fail "the limits file has no row $row, which $name judges"
        }
        set entry [dict get $rows $row]
        lassign [split [dict get $entry figure] .] bench figure
        if {$bench ne [dict get $case bench] || $figure eq ""} {
            fail "row $row is a figure of [dict get $entry figure], not of the $name bench"
        }
        set at [expr {[dict exists $entry at] ? [dict get $entry at] : {}}]
        if {$first eq ""} {
            set first $row
            set conditions $at
        } elseif {[lsort -stride 2 $at] ne [lsort -stride 2 $conditions]} {
            fail "rows $first and $row of $name differ in their conditions"
        }
    }
    return $conditions
}

# Every point of every case, each {case netlist process temp vdd conditions bench corner}, the
# conditions a flat list of name value pairs without vdd and temp
proc points {corners rows ownRows} {
    global gridCases cornerCases netlists supplySteps
    set result {}
    dict for {name case} $gridCases {
        set conditions [case_conditions $rows $name $case]
        set base [expr {[dict exists $conditions vdd] ? [dict get $conditions vdd] : [lindex $corners 0 3]}]
        dict unset conditions vdd
        foreach netlist $netlists {
            foreach process [processes $corners] {
                foreach temp [temperatures $corners [dict get $case temperatures]] {
                    foreach step $supplySteps {
                        lappend result [list $name $netlist $process $temp [volts [expr {$base * $step}]] \
                            $conditions [dict get $case bench] [corner_of $corners $process]]
                    }
                }
            }
        }
    }
    dict for {name case} $cornerCases {
        if {[dict exists $case row]} {
            set row [dict get $case row]
            if {![dict exists $ownRows $row] || ![dict exists $ownRows $row at]} {
                fail "signoff/hantile.toml has no row $row with conditions, which $name runs"
            }
            set conditions [dict get $ownRows $row at]
        } else {
            set conditions [dict get $case at]
        }
        foreach corner $corners {
            lassign $corner cornerName process temp vdd
            set cornerConditions $conditions
            if {[dict exists $conditions vdd]} {
                set vdd [dict get $conditions vdd]
                dict unset cornerConditions vdd
            }
            lappend result [list $name signoff $process $temp [volts $vdd] $cornerConditions \
                [dict get $case bench] $cornerName]
        }
    }
    return $result
}

proc point_name {point} {
    lassign $point name netlist process temp vdd
    return "$name $netlist $process [format %g $temp] C [volts $vdd] V"
}

proc point_folder {out point} {
    lassign $point name netlist process temp vdd
    return [file join $out runs $name $netlist ${process}_[format %g $temp]_[volts $vdd]]
}

# Numbers of a log or a results file pass finite first, since Tcl also reads inf, nan and 0x10
# as doubles, and scan then reads 010 as ten where expr would take it for octal.
proc number {text} {
    if {![finite $text]} {
        return -code error "\"$text\" is no finite decimal number"
    }
    return [scan $text %g]
}

# whether two numbers agree to a part in a million, as signoff's titles keep six digits
proc same {text expected} {
    if {[catch {number $text} value] || [catch {number $expected} wanted]} {
        return 0
    }
    return [expr {abs($value - $wanted) <= 1e-6 * max(abs($value), abs($wanted))}]
}

# the figures printed in one run.log, as a dict
proc printed {log text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value]} {
            if {[catch {number $value} value]} {
                error "$log: cannot read \"$line\""
            }
            if {[dict exists $found $name]} {
                error "$log prints $name twice"
            }
            dict set found $name $value
        }
    }
    return $found
}

# The figures of the point's own run, which signoff sim writes to spec/BENCH/CORNER_NAME_VALUE...
# The folder, every title and analysis of the log and the last parameters of the deck must all
# be the point's, or the run belongs to another point.
proc run_figures {folder point} {
    lassign $point name netlist process temp vdd conditions bench corner
    set logs [glob -nocomplain -directory [file join $folder spec] -- */*/run.log]
    if {[llength $logs] != 1} {
        error "[llength $logs] run logs, not one"
    }
    set log [lindex $logs 0]
    set place [file dirname $log]

    # the folder
    set ran [file tail [file dirname $place]]
    if {$ran ne $bench} {
        error "the run is of the bench $ran, not $bench"
    }
    set tail [file tail $place]
    set stated [split [string range $tail [string length $corner]+1 end] _]
    set expected [dict merge $conditions [list temp $temp vdd $vdd]]
    if {[string first ${corner}_ $tail] != 0} {
        error "the run's folder $tail is not of the corner $corner"
    }
    if {[llength $stated] != 2 * [dict size $expected]} {
        error "the run's folder $tail does not state exactly [lsort [dict keys $expected]]"
    }
    dict for {key value} $expected {
        if {![dict exists $stated $key] || ![same [dict get $stated $key] $value]} {
            error "the run's folder $tail is not at $key $value"
        }
    }

    # the log
    set text [slurp $log]
    lassign [log_states $log $text] titles analyses
    if {![llength $titles] || ![llength $analyses]} {
        error "$log names no circuit or holds no analysis"
    }
    foreach title $titles {
        lassign $title line ranProcess ranVdd ranTemp
        if {$ranProcess ne $process || ![same $ranVdd $vdd] || ![same $ranTemp $temp]} {
            set circuit [string trim [regsub {^(Circuit:|Reset re-loads circuit) } $line ""]]
            error "$log is of the circuit \"$circuit\", not of $process at $vdd V and $temp C"
        }
    }
    foreach analysis $analyses {
        lassign $analysis line value
        if {![same $value $temp]} {
            error "$log holds an analysis at $value C, not at $temp C"
        }
    }

    # the deck beside it, for the conditions that the title does not state
    set deck [file join $place run.sp]
    dict for {key value} [dict merge $conditions [list vdd $vdd]] {
        set ran [lindex [deck_param $deck $key] 0]
        if {![same $ran $value]} {
            error "$deck sets $key to $ran, not $value"
        }
    }
    return [printed $log $text]
}

# Why the signoff sim of a point failed, or nothing. signoff sim exits 1 as well when a row of the
# bench misses, as the 3 GHz rows do at a 2 GHz point that stops dividing, and such a point is
# judged here on its figures. So exit 1 passes only where signoff measured every row, names a
# missed row that gates, and the run's own figure misses that row too.
proc sim_failure {exit output bench figures} {
    global rows
    if {$exit eq "0"} {
        return ""
    }
    if {![string is integer -strict $exit]} {
        return "signoff sim $exit"
    }
    if {$exit != 1} {
        return "signoff sim exited $exit"
    }

    # a row without a value means a run that gave none, as a stopped transient does
    foreach {- row} [regexp -all -inline -line {^row (\S+), not measured: } $output] {
        return "signoff sim exited 1, and the row $row is not measured"
    }
    foreach {- row} [regexp -all -inline -line {^row (\S+), missed: } $output] {
        if {![dict exists $rows $row] || ([dict exists $rows $row stretch] && [dict get $rows $row stretch])} {
            continue
        }
        set entry [dict get $rows $row]
        lassign [split [dict get $entry figure] .] rowBench figure
        if {$rowBench eq $bench && [dict exists $figures $figure]} {
            set room [margin $entry [dict get $figures $figure]]
            if {$room ne "" && $room < 0} {
                return ""
            }
        }
    }
    return "signoff sim exited 1, and the run's figures miss no row that gates"
}

# --- running

proc command_of {root point folder} {
    lassign $point name netlist process temp vdd conditions bench corner
    set command [list signoff sim [file join $root char crossings.toml] $bench --corner $corner \
        --samples 0 -j 1 --out $folder --at temp=$temp --at vdd=$vdd]
    foreach {key value} $conditions {
        lappend command --at $key=$value
    }
    lappend command -D extracted=[file join $root build crossings netlist tspc_div2_$netlist.spice]
    return $command
}

proc finished {pipe point folder started} {
    global running done total results output
    append output($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set exit 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set exit [lindex $code 2]}
            CHILDKILLED {set exit "killed by [lindex $code 2]"}
            default {set exit "failed, [string trim $message]"}
        }
    }
    set log [open [file join $folder sim.log] w]
    puts -nonewline $log $output($pipe)
    close $log
    set failure {}
    if {[catch {run_figures $folder $point} figures]} {
        lappend failure $figures
        set figures {}
    }
    set failed [sim_failure $exit $output($pipe) [lindex $point 6] $figures]
    if {$failed ne ""} {
        set failure [linsert $failure 0 $failed]
    }
    set failure [regsub -all {\s+} [join $failure "; "] " "]
    unset output($pipe)
    incr running -1
    incr done
    lappend results [list $point $figures $failure]
    set seconds [expr {([clock milliseconds] - $started) / 1000}]
    set shown [join [lmap {key value} $figures {
        if {$key ni {divides duty_pct power_uw fmin_mhz window_mhz fmax_ghz edge_ns edge_lower_ns}} continue
        set _ "$key [format %.4g $value]"
    }] ", "]
    if {$failure ne ""} {
        set shown "failed, $failure"
    } elseif {![llength $figures]} {
        set shown "no figures"
    }
    puts "crossings: $done of $total, [point_name $point]: $shown ($seconds s)"
    flush stdout
    launch
}

proc launch {} {
    global queue running jobs root out
    while {$running < $jobs && [llength $queue]} {
        set point [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set folder [point_folder $out $point]
        file delete -force $folder
        file mkdir $folder
        set pipe [open |[concat [command_of $root $point $folder] [list 2>@1]] r]
        fconfigure $pipe -blocking 0
        set ::output($pipe) ""
        fileevent $pipe readable [list finished $pipe $point $folder [clock milliseconds]]
        incr running
    }
    if {!$running && ![llength $queue]} {
        set ::finishedAll 1
    }
}

proc write_results {path results run} {
    set file [open $path.part w]
    puts $file "# run: $run"
    puts $file "# case\tnetlist\tprocess\ttemp\tvdd\tconditions\tfigure\tvalue"
    foreach result [lsort -index 0 $results] {
        lassign $result point figures failure
        lassign $point name netlist process temp vdd conditions
        if {$failure ne ""} {
            puts $file [join [list $name $netlist $process $temp $vdd $conditions - $failure] \t]
            continue
        }
        if {![llength $figures]} {
            puts $file [join [list $name $netlist $process $temp $vdd $conditions - -] \t]
        }
        foreach {figure value} $figures {
            puts $file [join [list $name $netlist $process $temp $vdd $conditions $figure $value] \t]
        }
    }
    close $file
    file rename -force $path.part $path
}

# --- judging

# The figures of a results file, by point name then figure, with each point's conditions. A line
# with the figure "-" holds the reason that the point's run failed, or "-" where it printed nothing.
proc read_results {path} {
    set values {}
    set lineNumber 0
    set run ""
    foreach line [split [slurp $path] \n] {
        incr lineNumber
        if {[regexp {^# run: (.+)$} $line -> run]} {
            continue
        }
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != 8} {
            fail "$path line $lineNumber: not eight tab-separated fields"
        }
        lassign $fields name netlist process temp vdd conditions figure value
        if {[catch {number $temp} temp] || [catch {number $vdd} vdd]} {
            fail "$path line $lineNumber: cannot read the temperature or supply"
        }
        set key [point_name [list $name $netlist $process $temp $vdd]]
        if {[catch {dict size $conditions}]} {
            fail "$path line $lineNumber: cannot read the conditions"
        }
        dict set values $key conditions $conditions
        if {$figure eq "-" && $value eq "-"} {
            continue
        }
        if {$figure eq "-" && [string trim $value] ne ""} {
            if {[dict exists $values $key failed]} {
                fail "$path line $lineNumber: $key failed twice"
            }
            dict set values $key failed $value
        } elseif {![regexp {^[a-z_0-9]+$} $figure] || [catch {number $value} number]} {
            fail "$path line $lineNumber: cannot read \"$figure\" = \"$value\""
        } elseif {[dict exists $values $key figures $figure]} {
            fail "$path line $lineNumber: $key has $figure twice"
        } else {
            dict set values $key figures $figure $number
        }
        if {[dict exists $values $key failed] && [dict exists $values $key figures]} {
            fail "$path line $lineNumber: $key has figures from a run that failed"
        }
    }
    if {$run eq ""} {
        fail "$path does not name its run"
    }
    return [list $run $values]
}

# distance inside the row's limits, negative outside; the smaller side of a range
proc margin {entry value} {
    set margins {}
    if {[dict exists $entry min]} {
        lappend margins [expr {$value - [dict get $entry min]}]
    }
    if {[dict exists $entry max]} {
        lappend margins [expr {[dict get $entry max] - $value}]
    }
    if {![llength $margins]} {
        return ""
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc limit_text {entry} {
    set unit [expr {[dict exists $entry unit] ? " [dict get $entry unit]" : ""}]
    if {[dict exists $entry min] && [dict exists $entry max]} {
        return "[dict get $entry min] to [dict get $entry max]$unit"
    }
    if {[dict exists $entry min]} {
        return "at least [dict get $entry min]$unit"
    }
    return "at most [dict get $entry max]$unit"
}

# one line a row with its worst point, a line a miss, and the counts
proc judge {resultsPath limitsPath ownPath} {
    lassign [read_limits $limitsPath] corners rows
    set ownRows [own_rows $ownPath]
    lassign [read_results $resultsPath] run values
    global gridCases
    set lines {}
    set misses {}
    set stretchMisses {}
    set windows {}
    set windowRows {}
    set judged 0
    set expected [points $corners $rows $ownRows]
    set names [lmap point $expected {point_name $point}]
    foreach key [dict keys $values] {
        if {$key ni $names} {
            fail "$resultsPath holds $key, which is no point of the study"
        }
    }
    set worst {}
    set pointMisses {}
    foreach point $expected {
        lassign $point name netlist process temp vdd conditions bench
        set key [point_name $point]

        # a point without a run of its own is a miss of each row it holds
        set problem ""
        if {![dict exists $values $key]} {
            set problem "not run"
        } elseif {[lsort -stride 2 [dict get $values $key conditions]] ne [lsort -stride 2 $conditions]} {
            set problem "run at [dict get $values $key conditions], not at $conditions"
        } elseif {[dict exists $values $key failed]} {
            set problem [dict get $values $key failed]
        }
        if {$problem ne ""} {
            lappend misses "$key: $problem"
            foreach row [case_rows $name $process $corners $rows] {
                dict incr pointMisses $row
            }
            continue
        }

        set figures [expr {[dict exists $values $key figures] ? [dict get $values $key figures] : {}}]
        if {![dict exists $gridCases $name]} {
            lappend lines [measured $key $name $figures misses]
            continue
        }
        foreach row [case_rows $name $process $corners $rows] {
            set entry [dict get $rows $row]
            set figure [lindex [split [dict get $entry figure] .] 1]
            set stretch [expr {[dict exists $entry stretch] && [dict get $entry stretch]}]
            if {![dict exists $figures $figure]} {
                lappend misses "$row at $key: no $figure figure"
                continue
            }
            set value [dict get $figures $figure]
            set shown [format %.6g $value]
            incr judged
            set room [margin $entry $value]
            if {$room eq ""} {
                fail "row $row has no limit"
            }
            if {![dict exists $worst $row] || $room < [lindex [dict get $worst $row] 1]} {
                dict set worst $row [list $key $room $shown]
            }
            set text "$row at $key: $figure $shown, limit [limit_text $entry]"
            if {$room < 0} {
                if {$stretch} {
                    lappend stretchMisses $text
                } else {
                    lappend misses $text
                }
            }
            # The bench puts fmin above a failing window of its list, so the row is judged on that
            # figure and the window is reported beside it. A window at or above fmin is a miss.
            if {$figure eq "fmin_mhz" && [dict exists $figures window_mhz]} {
                if {[dict get $figures window_mhz] >= $value} {
                    lappend misses "$row at $key: window_mhz [format %.6g [dict get $figures window_mhz]]\
                        is not below fmin_mhz $shown"
                    continue
                }
                lappend windows "$row at $key: fails at [format %.4g [dict get $figures window_mhz]] MHz, above the\
                    bisection's boundary, and divides from fmin $shown MHz up"
                lappend windowRows [list $row $key [format %.4g [dict get $figures window_mhz]] $shown]
            }
        }
    }
    set table {}
    dict for {row found} $worst {
        lassign $found key room value
        set entry [dict get $rows $row]
        set unit [expr {[dict exists $entry unit] ? " [dict get $entry unit]" : ""}]
        lappend lines "worst $row: $value$unit at $key, margin [format %.4g $room]$unit\
            (limit [limit_text $entry])"
        set rowMisses [llength [lsearch -all -glob [concat $misses $stretchMisses] "$row at *"]]
        if {[dict exists $pointMisses $row]} {
            incr rowMisses [dict get $pointMisses $row]
        }
        lappend table [list $row [limit_text $entry] $value $key [format %.4g $room] $rowMisses]
    }
    return [list $lines $misses $stretchMisses [llength $expected] $judged $run $table $values $windows $windowRows]
}

# the rows that a grid case judges at a process, leaving out those that run at other corners
proc case_rows {name process corners rows} {
    global gridCases
    if {![dict exists $gridCases $name]} {
        return {}
    }
    set found {}
    foreach row [dict get $gridCases $name rows] {
        set entry [dict get $rows $row]
        if {[dict exists $entry corners]} {
            set allowed [lmap corner $corners {
                if {[lindex $corner 0] ni [dict get $entry corners]} continue
                lindex $corner 1
            }]
            if {$process ni $allowed} {
                continue
            }
        }
        lappend found $row
    }
    return $found
}

# a figure of a case at the named corners, which has no limit
proc measured {key name figures missesName} {
    upvar 1 $missesName misses
    global cornerCases

    # an edge search prints its limit or its lower bound, never both
    set printed [lmap figure [dict get $cornerCases $name figures] {
        if {![dict exists $figures $figure]} continue
        set figure
    }]
    if {[llength $printed] > 1} {
        lappend misses "$key: both [join $printed { and }], not one figure"
        return "measured $key: none"
    }
    foreach figure [dict get $cornerCases $name figures] {
        if {[dict exists $figures $figure]} {
            set text "measured $key: $figure [format %.4g [dict get $figures $figure]]"
            if {$figure eq "edge_lower_ns"} {
                append text ", the top of the search, a lower bound"
            }
            return $text
        }
    }
    lappend misses "$key: no [join [dict get $cornerCases $name figures] { or }] figure"
    return "measured $key: none"
}

proc own_rows {path} {
    set rows {}
    foreach table [parse_toml $path] {
        lassign $table header kind values
        if {$header eq "spec" && [dict exists $values name]} {
            set entry {}
            dict for {key typed} $values {
                dict set entry $key [plain $typed]
            }
            dict set rows [dict get $entry name] $entry
        }
    }
    return $rows
}

proc report {resultsPath limitsPath ownPath} {
    lassign [judge $resultsPath $limitsPath $ownPath] lines misses stretchMisses points judged run - - windows
    puts "run: $run"
    foreach line $lines {
        puts $line
    }
    foreach window $windows {
        puts "window $window"
    }
    foreach miss $stretchMisses {
        puts "stretch miss $miss"
    }
    foreach miss $misses {
        puts "miss $miss"
    }
    puts "crossings: $points points, $judged figures judged against their rows, [llength $windows]\
        fmin windows, [llength $stretchMisses] stretch misses, [llength $misses] misses"
    return [llength $misses]
}

# The datasheet's tables, each naming the run: the worst point of every row, the edge search
# and the rows at the named corners
proc write_table {path run columns rows} {
    set file [open $path.part w]
    puts $file "# from $run"
    puts $file [join $columns \t]
    foreach row $rows {
        puts $file [join $row \t]
    }
    close $file
    file rename -force $path.part $path
}

proc tables {resultsPath limitsPath ownPath dest} {
    global cornerCases
    lassign [judge $resultsPath $limitsPath $ownPath] lines misses stretchMisses points judged run table values \
        - windowRows
    if {[llength $misses]} {
        puts "crossings: tables written with [llength $misses] misses open"
    }
    file mkdir $dest
    write_table [file join $dest crossings.tsv] $run {row limit worst_value worst_point margin misses} $table
    write_table [file join $dest windows.tsv] $run {row point window_mhz fmin_mhz} $windowRows
    set edges {}
    set named {}
    foreach key [dict keys $values] {
        lassign $key name netlist process temp - vdd
        if {![dict exists $cornerCases $name] || ![dict exists $values $key figures]} {
            continue
        }
        set figures [dict get $values $key figures]
        if {[string match edge_* $name]} {
            set mode [string range $name 5 end]
            if {[dict exists $figures edge_ns]} {
                lappend edges [list $process $temp $mode [format %.4g [dict get $figures edge_ns]] 0]
            } elseif {[dict exists $figures edge_lower_ns]} {
                lappend edges [list $process $temp $mode [format %.4g [dict get $figures edge_lower_ns]] 1]
            }
        } else {
            set figure [lindex [dict get $cornerCases $name figures] 0]
            if {[dict exists $figures $figure]} {
                lappend named [list $name $process $temp $vdd [format %.4g [dict get $figures $figure]]]
            }
        }
    }
    write_table [file join $dest edge_limit.tsv] $run {process temp mode edge_ns lower_bound} $edges
    write_table [file join $dest corners.tsv] $run {row process temp vdd value} $named
    puts "crossings: tables of $run written to $dest"
}

# the commit of the tree, marked when files differ from it
proc commit_of {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        fail "cannot read the commit: $commit"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
        fail "cannot read the tree's state: $changes"
    }
    # a short hash such as 58e7691 reads as a number in expr, so no expr here
    if {$changes ne ""} {
        append commit -dirty
    }
    return $commit
}

set usage "usage: crossings.tcl run OUT JOBS | judge RESULTS LIMITS OWN | tables RESULTS LIMITS OWN DEST"
lassign $argv command
switch -- $command {
    run {
        if {[llength $argv] != 3 || ![string is integer -strict [lindex $argv 2]] || [lindex $argv 2] < 1} {
            fail $usage
        }
        lassign $argv -> out jobs
        set limitsPath [file join $root signoff hantile.limits.toml]
        set ownPath [file join $root signoff hantile.toml]
        lassign [read_limits $limitsPath] corners rows
        foreach netlist $netlists {
            set path [file join $root build crossings netlist tspc_div2_$netlist.spice]
            if {![file exists $path]} {
                fail "$path is missing; make crossings extracts it first"
            }
        }
        set queue [points $corners $rows [own_rows $ownPath]]

        # the searches first, as they take longest
        set queue [concat [lsearch -all -inline -not -regexp $queue {^divide}] \
            [lsearch -all -inline -regexp $queue {^divide}]]
        set total [llength $queue]
        set running 0
        set done 0
        set results {}
        set run "make crossings at commit [commit_of $root]"
        puts "crossings: $total runs, $run"
        file delete -force [file join $out runs]
        launch
        vwait finishedAll
        write_results [file join $out results.tsv] $results $run
        exit [expr {[report [file join $out results.tsv] $limitsPath $ownPath] > 0}]
    }
    judge {
        if {[llength $argv] != 4} {
            fail $usage
        }
        lassign $argv -> results limitsPath ownPath
        exit [expr {[report $results $limitsPath $ownPath] > 0}]
    }
    tables {
        if {[llength $argv] != 5} {
            fail $usage
        }
        tables {*}[lrange $argv 1 end]
    }
    default {
        fail $usage
    }
}
