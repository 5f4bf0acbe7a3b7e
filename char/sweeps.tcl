# Characterisation sweeps of tspc_div2 on the extracted netlist, outside CI

set root [file dirname [file dirname [file normalize [info script]]]]
set program sweeps
source [file join $root char readers.tcl]
set config [file join $root char crossings.toml]

set fmaxCorners {tt ss_cold ff_hot}
set allCorners {tt ss_hot ss_cold ff_hot ff_cold sf fs}

# fmax search range in GHz for each mode and supply, and for each bias at 0.8 V. Each range
# brackets the three corners with room, because the bench's seven steps make its resolution
# a 128th of the range, and a range that misses a point fails the sweep.
set fmaxRanges {
    nominal {
        0.70 {0.10 2.40} 0.80 {0.30 3.50} 0.90 {0.70 4.50} 1.00 {1.20 5.50}
        1.08 {1.60 6.40} 1.20 {2.40 7.60} 1.32 {3.00 8.80}
    }
    lowpower {
        0.70 {0.25 3.40} 0.80 {0.60 4.80} 0.90 {1.00 6.00} 1.00 {1.60 7.00}
        1.08 {2.00 8.00} 1.20 {2.70 9.50} 1.32 {3.40 10.50}
    }
}
set biasRanges {0.0 {0.30 3.50} 0.1 {0.40 3.60} 0.2 {0.45 4.00} 0.3 {0.55 4.30} 0.4 {0.60 4.80}}

set modes {nominal 0.0 lowpower 0.4}

# body pins as the decks set them
proc body {vdd vfbb} {
    return [list $vfbb [expr {max($vfbb, $vdd - $vfbb)}]]
}

# the decks' own refusal: VDD - VPB and VNB at most 0.4 V, VNB at most VPB
proc refused {vdd vnb vpb} {
    expr {$vdd - $vpb > 0.4 + 1e-6 || $vnb > 0.4 + 1e-6 || $vnb > $vpb + 1e-6}
}

# One signoff sim call: the sweep and its folder, the bench, its corners, the fixed
# parameters, and one swept parameter with its values. Values whose point the deck would
# refuse are left out before the call.
proc invocation {sweep folder bench corners fixed swept values} {
    set kept {}
    foreach value $values {
        set point [dict replace $fixed $swept $value]
        set vdd [dict get $point vdd]
        lassign [body $vdd [dict get $point vfbb]] vnb vpb
        if {![refused $vdd $vnb $vpb]} {
            lappend kept $value
        }
    }
    if {![llength $kept]} {
        return {}
    }
    return [dict create sweep $sweep folder $folder bench $bench corners $corners \
        fixed $fixed swept $swept values $kept]
}

# every call of every sweep, less those left with no value
proc plan {} {
    global fmaxCorners allCorners fmaxRanges biasRanges modes
    set calls {}

    # fmax against supply
    dict for {mode vfbb} $modes {
        dict for {vdd range} [dict get $fmaxRanges $mode] {
            lassign $range low high
            set fixed [dict create vfbb $vfbb cload 1e-14 flo ${low}e9 fhi ${high}e9]
            lappend calls [invocation fmax_vdd ${mode}_$vdd fmax $fmaxCorners $fixed vdd $vdd]
        }
    }

    # fmax against body bias at 0.8 V
    dict for {vfbb range} $biasRanges {
        lassign $range low high
        set fixed [dict create vdd 0.8 cload 1e-14 flo ${low}e9 fhi ${high}e9]
        lappend calls [invocation fmax_bias vfbb_$vfbb fmax $fmaxCorners $fixed vfbb $vfbb]
    }

    # power against input frequency
    lappend calls [invocation power_fin nominal divide tt {vdd 1.2 vfbb 0.0 cload 1e-14} fin \
        {0.1e9 0.2e9 0.5e9 1e9 2e9 3e9 4e9}]
    lappend calls [invocation power_fin lowpower divide tt {vdd 0.8 vfbb 0.4 cload 1e-14} fin \
        {0.1e9 0.2e9 0.5e9 1e9 1.5e9}]

    # duty against load
    lappend calls [invocation duty_load nominal divide $allCorners {vdd 1.2 vfbb 0.0 fin 3e9} cload \
        {5e-15 10e-15 15e-15 20e-15}]

    # body current against temperature
    lappend calls [invocation body_current lowpower bias {tt ss_hot ff_hot} {vdd 0.8 vfbb 0.4 cload 1e-14} \
        temp {-40 0 27 85 125}]
    return [lsearch -all -inline -not -exact $calls {}]
}

# the commit of the tree, marked when tracked files differ from it
proc commit_of {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        fail "cannot read the commit: $commit"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
        fail "cannot read the tree's state: $changes"
    }
    return [commit_label $commit $changes]
}

# A short hash such as 58e7691 reads as a number, and expr would return it as Inf, so the
# label is put together as a string.
proc commit_label {commit changes} {
    if {$changes eq ""} {
        return $commit
    }
    return "$commit-dirty"
}

proc put {path text} {
    file mkdir [file dirname $path]
    set file [open $path.part w]
    puts -nonewline $file $text
    close $file
    file rename -force $path.part $path
}

# One call after the other, each with every job, so that its corners and values run side by
# side. record.tsv names the command, the commit and each call's time for the tables.
proc simulate {out jobs command} {
    global root config
    file delete -force $out
    file mkdir $out
    set begin [clock seconds]
    set record "command\t$command\ncommit\t[commit_of $root]\njobs\t$jobs\n"
    put [file join $out record.tsv] $record
    foreach call [plan] {
        set folder [file join $out [dict get $call sweep] [dict get $call folder]]
        set options [list --corner [join [dict get $call corners] ,] --samples 0 --out $folder -j $jobs]
        dict for {name value} [dict get $call fixed] {
            lappend options --at $name=$value
        }
        lappend options --at [dict get $call swept]=[join [dict get $call values] ,]
        set start [clock seconds]
        set failed [catch {exec signoff sim $config [dict get $call bench] {*}$options 2>@1} output]
        put $folder.txt "signoff sim char/crossings.toml [dict get $call bench] $options\n$output\n"
        if {$failed} {
            fail "signoff sim [dict get $call bench] for [dict get $call sweep] [dict get $call folder]\
                failed, see $folder.txt"
        }
        set seconds [expr {[clock seconds] - $start}]
        append record "seconds\t[dict get $call sweep]\t[dict get $call folder]\t$seconds\n"
        put [file join $out record.tsv] $record
        puts "sweeps: [dict get $call sweep] [dict get $call folder] in $seconds s"
    }
    puts "sweeps: every call in [expr {[clock seconds] - $begin}] s"
}

# command, commit, jobs and the seconds of each sweep, from record.tsv
proc read_record {out} {
    set path [file join $out record.tsv]
    if {![file isfile $path]} {
        fail "$path is missing, so the run cannot be named"
    }
    set record [dict create seconds {}]
    foreach line [split [string trimright [slurp $path] \n] \n] {
        set fields [split $line \t]
        switch -- [lindex $fields 0] {
            command - commit - jobs {
                if {[llength $fields] != 2 || [lindex $fields 1] eq ""} {
                    fail "$path: cannot read \"$line\""
                }
                if {[lindex $fields 0] eq "jobs" && ![regexp {^[1-9][0-9]*$} [lindex $fields 1]]} {
                    fail "$path: cannot read \"$line\""
                }
                dict set record [lindex $fields 0] [lindex $fields 1]
            }
            seconds {
                lassign $fields - sweep folder seconds
                if {[llength $fields] != 4 || ![regexp {^[0-9]+$} $seconds]} {
                    fail "$path: cannot read \"$line\""
                }
                dict set record seconds $sweep $folder $seconds
            }
            default {
                fail "$path: cannot read \"$line\""
            }
        }
    }
    foreach key {command commit jobs} {
        if {![dict exists $record $key]} {
            fail "$path names no $key"
        }
    }
    return $record
}

# The figures that a run printed as name = number. Every wanted name must stand once, and a
# line that starts with a wanted name but holds no number fails rather than leaving a blank.
proc figures {log wanted} {
    if {![file isfile $log]} {
        fail "$log is missing"
    }
    set found {}
    foreach line [split [slurp $log] \n] {
        if {![regexp {^([a-z_]+)\s*=(.*)$} $line -> name rest] || $name ni $wanted} {
            continue
        }
        set value [string trim $rest]
        if {![finite $value]} {
            fail "$log: cannot read \"$line\""
        }
        if {[dict exists $found $name]} {
            fail "$log prints $name twice"
        }
        dict set found $name $value
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {
            fail "$log prints no $name"
        }
    }
    return $found
}

# The corners of a configuration and the files it includes, as name to process, supply,
# temperature and capacitor section. signoff loads cap_typ for a corner that names none.
proc corner_table {path} {
    global root
    set config [read_config $path $root]
    if {![dict exists $config corner]} {
        fail "$path defines no corners"
    }
    set table {}
    foreach entry [dict get $config corner] {
        if {![dict exists $entry name]} {
            fail "$path defines a corner without a name"
        }
        set name [dict get $entry name]
        if {[dict exists $table $name]} {
            fail "$path defines the corner $name twice"
        }
        foreach key {process vdd temp} {
            if {![dict exists $entry $key]} {
                fail "$path gives the corner $name no $key"
            }
        }
        foreach key {vdd temp} {
            if {![finite [dict get $entry $key]]} {
                fail "$path gives $name the $key [dict get $entry $key], which is no decimal number"
            }
        }
        set cap [expr {[dict exists $entry cap] ? [dict get $entry cap] : "typ"}]
        dict set table $name [dict create process [dict get $entry process] vdd [dict get $entry vdd] \
            temp [dict get $entry temp] cap $cap]
    }
    return $table
}

# A run's process, supply, temperature and capacitors: its corner's, less what its sweep sets
proc expected {table call corner value} {
    global config
    if {![dict exists $table $corner]} {
        fail "$config defines no corner $corner"
    }
    set asked [dict get $table $corner]
    set point [dict replace [dict get $call fixed] [dict get $call swept] $value]
    foreach key {vdd temp} {
        if {[dict exists $point $key]} {
            dict set asked $key [dict get $point $key]
        }
    }
    return $asked
}

# the first condition in which a run differs from what it asked for, as a phrase of each
proc mismatch {found asked} {
    foreach key {process vdd temp cap} {
        set have [dict get $found $key]
        set want [dict get $asked $key]
        if {$key in {vdd temp} ? ![same $have $want] : $have ne $want} {
            set name [dict get {process process vdd supply temp temperature cap {capacitor section}} $key]
            set unit [dict get {process {} vdd { V} temp { C} cap {}} $key]
            return [list "the $name $have$unit" "$want$unit"]
        }
    }
    return {}
}

# Process, capacitors, temperature and parameters of a run, from the lines that signoff
# writes ahead of the cells in its deck. Any other line there fails, and so does a
# condition set twice. The corner is the start of the run's folder name, one of those asked for.
proc conditions {deck corners} {
    if {![file isfile $deck]} {
        fail "$deck is missing"
    }
    set found [dict create params {}]
    set text [slurp $deck]
    set lines [split $text \n]
    set end [lsearch -exact $lines ".include cells.spice"]
    if {$end < 0} {
        fail "$deck includes no cells.spice"
    }
    if {![string match {\**} [lindex $lines 0]]} {
        fail "$deck has no title line"
    }
    foreach line [lrange $lines 1 $end-1] {
        if {[regexp {^\.lib \S+/cornerMOSlv\.lib mos_(\S+)$} $line -> value]} {
            set key process
        } elseif {[regexp {^\.lib \S+/cornerCAP\.lib cap_(\S+)$} $line -> value]} {
            set key cap
        } elseif {[regexp {^\.temp (\S+)$} $line -> value] && [finite $value]} {
            set key temp
        } elseif {[regexp {^\.param (\w+)=(\S+)$} $line -> name value] && [finite $value]} {
            set key [list params $name]
        } elseif {[regexp {^\.(lib|include|options?)\s} $line] || [regexp {^(\*.*|\s*)$} $line]} {
            continue
        } else {
            fail "$deck: cannot read \"$line\""
        }
        if {[dict exists $found {*}$key]} {
            fail "$deck sets its [lindex $key end] twice"
        }
        dict set found {*}$key $value
    }
    foreach key {process cap temp} {
        if {![dict exists $found $key]} {
            fail "$deck names no $key"
        }
    }

    set folder [file tail [file dirname $deck]]
    set corner ""
    foreach name $corners {
        if {[string match ${name}_* $folder] && [string length $name] > [string length $corner]} {
            set corner $name
        }
    }
    if {$corner eq ""} {
        fail "$deck is in a folder of none of the corners $corners"
    }
    dict set found corner $corner
    if {[regexp {\nset steps = (\d+)\n} $text -> steps]} {
        dict set found steps $steps
    } elseif {[regexp {\nset steps\M} $text]} {
        fail "$deck: cannot read its count of search steps"
    }
    return $found
}

# The log of a run must come from the deck asked for, in every Circuit and Reset line and
# every analysis. A log without either fails.
proc log_conditions {log asked where} {
    if {[catch {log_states $log [slurp $log]} states]} {
        fail $states
    }
    lassign $states titles analyses
    foreach title $titles {
        lassign $title line process vdd temp cap
        set differs [mismatch [dict create process $process vdd $vdd temp $temp cap $cap] $asked]
        if {[llength $differs]} {
            fail "$log names [lindex $differs 0] in \"$line\", and $where asks for [lindex $differs 1]"
        }
    }
    foreach analysis $analyses {
        lassign $analysis line temp
        set differs [mismatch [dict replace $asked temp $temp] $asked]
        if {[llength $differs]} {
            fail "$log simulates at [lindex $differs 0] in \"$line\", and $where asks for [lindex $differs 1]"
        }
    }
    if {![llength $titles]} {
        fail "$log holds no Circuit line, so its run cannot be told"
    }
    if {![llength $analyses]} {
        fail "$log holds no analysis, so its temperature cannot be told"
    }
}

proc same {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-30)}
}

# The runs of one call, one for each corner and value, with their conditions and figures.
# A missing or extra run fails, as does a run whose deck or log is not the one asked for.
proc runs {out call wanted table} {
    set bench [dict get $call bench]
    set folder [file join $out [dict get $call sweep] [dict get $call folder] spec $bench]
    set decks [lsort [glob -nocomplain -directory $folder -- */run.sp]]
    set where "[dict get $call sweep] [dict get $call folder]"
    set expected [expr {[llength [dict get $call corners]] * [llength [dict get $call values]]}]
    if {[llength $decks] != $expected} {
        fail "$where: [llength $decks] runs in $folder, not $expected"
    }
    set swept [dict get $call swept]
    set taken {}
    set rows {}
    foreach deck $decks {
        set run [conditions $deck [dict get $call corners]]
        set corner [dict get $run corner]
        set params [dict get $run params]
        dict for {name value} [dict get $call fixed] {
            if {![dict exists $params $name] || ![same [dict get $params $name] $value]} {
                fail "$where: $deck does not set $name to $value"
            }
        }
        set key {}
        foreach value [dict get $call values] {
            set given [expr {$swept eq "temp" ? [dict get $run temp] :
                ([dict exists $params $swept] ? [dict get $params $swept] : "")}]
            if {$given ne "" && [same $given $value]} {
                set key [list $corner $value]
            }
        }
        if {$key eq "" || $key in $taken} {
            fail "$where: $deck is not one of the points asked for, or repeats one"
        }
        lappend taken $key
        set value [lindex $key 1]

        # process, supply, temperature and capacitors of its corner and point
        set asked [expected $table $call $corner $value]
        set point "$corner at $swept $value"
        if {![dict exists $params vdd]} {
            fail "$where: $deck sets no vdd"
        }
        set differs [mismatch [dict replace $run vdd [dict get $params vdd]] $asked]
        if {[llength $differs]} {
            fail "$deck sets [lindex $differs 0], and $point asks for [lindex $differs 1]"
        }

        set log [file join [file dirname $deck] run.log]
        dict set run figures [figures $log $wanted]
        log_conditions $log $asked $point
        dict set run value $value
        lappend rows $run
    }
    return $rows
}

# header lines of a table: the run, its corners and the fixed conditions
proc header {record title lines seconds} {
    set text "# from [dict get $record command] at commit [dict get $record commit]\n"
    append text "# $title\n"
    foreach line $lines {
        append text "# $line\n"
    }
    append text "# signoff sim on the extracted netlist (char/crossings.toml), --samples 0,\
        -j [dict get $record jobs], $seconds s\n"
    return $text
}

proc sweep_seconds {record sweep} {
    if {![dict exists $record seconds $sweep]} {
        fail "the record gives no time for $sweep"
    }
    set total 0
    foreach seconds [dict values [dict get $record seconds $sweep]] {
        incr total $seconds
    }
    return $total
}

# the corners of some runs with their temperatures, in the order of the limits file
proc temperatures {rows} {
    global allCorners
    set seen {}
    foreach run $rows {
        dict set seen [dict get $run corner] [dict get $run temp]
    }
    set text {}
    foreach corner $allCorners {
        if {[dict exists $seen $corner]} {
            lappend text "$corner ([format %g [dict get $seen $corner]] C)"
        }
    }
    return [join $text {, }]
}

# Rows in order of their columns. A column's order is real, ascii, or a list of names in the
# order wanted, such as the corners in the order of the limits file.
proc compare_rows {orders a b} {
    foreach order $orders x $a y $b {
        if {$order eq "real"} {
            set compare [expr {$x < $y ? -1 : ($x > $y)}]
        } elseif {$order eq "ascii"} {
            set compare [string compare $x $y]
        } else {
            set compare [expr {[rank $order $x] - [rank $order $y]}]
        }
        if {$compare} {
            return $compare
        }
    }
    return 0
}

proc ordered {rows args} {
    lsort -command [list compare_rows $args] $rows
}

# a table is its header, its column line and its rows, tab-separated
proc table {path head columns rows} {
    set text $head
    append text [join $columns \t]\n
    foreach row $rows {
        append text [join $row \t]\n
    }
    put $path $text
}

proc rank {list item} {
    set index [lsearch -exact $list $item]
    return [expr {$index < 0 ? [llength $list] : $index}]
}

# every table from one run folder
proc tables {out dest} {
    global allCorners modes config
    set record [read_record $out]
    set table [corner_table $config]
    set calls [plan]
    set gathered {}
    foreach call $calls {
        set wanted [dict get {fmax {fmax_ghz} divide {divides power_uw duty_pct} bias {ivnb_na ivpb_na ibias_ua}} \
            [dict get $call bench]]
        dict lappend gathered [dict get $call sweep] [list $call [runs $out $call $wanted $table]]
    }

    # fmax against supply
    set rows {}
    set all {}
    foreach pair [dict get $gathered fmax_vdd] {
        lassign $pair call runs
        set mode [lindex [split [dict get $call folder] _] 0]
        foreach run $runs {
            lappend all $run
            set params [dict get $run params]
            set vdd [dict get $run value]
            lassign [body $vdd [dict get $params vfbb]] vnb vpb
            set step [resolution $run]
            lappend rows [list [dict get $run corner] $mode [format %.2f $vdd] [format %.2f $vnb] \
                [format %.2f $vpb] [format %.3f [dict get $run figures fmax_ghz]] [format %.0f $step]]
        }
    }
    set rows [ordered $rows $allCorners {nominal lowpower} real]
    table [file join $dest fmax_vdd.tsv] \
        [header $record "tspc_div2 fmax against supply, fmax bench" [list \
            "corners [temperatures $all]" \
            "load 10 fF, clock edges 30 ps" \
            "nominal mode VNB 0 V and VPB VDD, low-power mode VNB 0.4 V and VPB the larger of 0.4 V and VDD - 0.4 V" \
            "fmax_ghz is the highest dividing frequency of the bisection, step_mhz its resolution"] \
            [sweep_seconds $record fmax_vdd]] \
        {corner mode vdd_v vnb_v vpb_v fmax_ghz step_mhz} $rows

    # fmax against body bias
    set rows {}
    set all {}
    foreach pair [dict get $gathered fmax_bias] {
        lassign $pair call runs
        foreach run $runs {
            lappend all $run
            set params [dict get $run params]
            set vfbb [dict get $run value]
            lassign [body [dict get $params vdd] $vfbb] vnb vpb
            set step [resolution $run]
            lappend rows [list [dict get $run corner] [format %.2f $vfbb] [format %.2f $vnb] \
                [format %.2f $vpb] [format %.3f [dict get $run figures fmax_ghz]] [format %.0f $step]]
        }
    }
    set rows [ordered $rows $allCorners real]
    table [file join $dest fmax_bias.tsv] \
        [header $record "tspc_div2 fmax against forward body bias at VDD 0.8 V, fmax bench" [list \
            "corners [temperatures $all]" \
            "load 10 fF, clock edges 30 ps, VNB = vfbb and VPB = 0.8 V - vfbb" \
            "fmax_ghz is the highest dividing frequency of the bisection, step_mhz its resolution"] \
            [sweep_seconds $record fmax_bias]] \
        {corner vfbb_v vnb_v vpb_v fmax_ghz step_mhz} $rows

    # power against input frequency
    set rows {}
    foreach pair [dict get $gathered power_fin] {
        lassign $pair call runs
        set mode [dict get $call folder]
        foreach run $runs {
            set params [dict get $run params]
            lassign [body [dict get $params vdd] [dict get $params vfbb]] vnb vpb
            set divides [divides $run]
            lappend rows [list $mode [format %.2f [expr {[dict get $run value] / 1e9}]] \
                [format %.2f [dict get $params vdd]] [format %.2f $vnb] [format %.2f $vpb] $divides \
                [format %.1f [dict get $run figures power_uw]]]
        }
    }
    set rows [ordered $rows {nominal lowpower} real]
    table [file join $dest power_fin.tsv] \
        [header $record "tspc_div2 power against input frequency, divide bench" [list \
            "corner tt (27 C), load 10 fF, clock edges 30 ps" \
            "nominal mode VDD 1.2 V, VNB 0 V, VPB 1.2 V; low-power mode VDD 0.8 V, VNB 0.4 V, VPB 0.4 V" \
            "power_uw is the mean power from VDD, VNB and VPB over 32 input cycles, and holds only where divides is 1"] \
            [sweep_seconds $record power_fin]] \
        {mode fin_ghz vdd_v vnb_v vpb_v divides power_uw} $rows

    # duty against load
    set rows {}
    set all {}
    foreach pair [dict get $gathered duty_load] {
        lassign $pair call runs
        foreach run $runs {
            lappend all $run
            lappend rows [list [dict get $run corner] [format %.0f [expr {[dict get $run value] * 1e15}]] \
                [divides $run] [format %.2f [dict get $run figures duty_pct]]]
        }
    }
    set rows [ordered $rows $allCorners real]
    table [file join $dest duty_load.tsv] \
        [header $record "tspc_div2 duty against load, divide bench" [list \
            "corners [temperatures $all]" \
            "nominal mode VDD 1.2 V, VNB 0 V, VPB 1.2 V, input 3 GHz, clock edges 30 ps" \
            "duty_pct is the mean high time over the mean period at VDD/2, and holds only where divides is 1"] \
            [sweep_seconds $record duty_load]] \
        {corner cload_ff divides duty_pct} $rows

    # body current against temperature
    set rows {}
    foreach pair [dict get $gathered body_current] {
        lassign $pair call runs
        foreach run $runs {
            set figures [dict get $run figures]
            lappend rows [list [dict get $run process] [format %g [dict get $run temp]] \
                [format %.4g [dict get $figures ivnb_na]] [format %.4g [dict get $figures ivpb_na]] \
                [format %.4g [dict get $figures ibias_ua]]]
        }
    }
    set rows [ordered $rows {tt ss ff} real]
    table [file join $dest body_current.tsv] \
        [header $record "tspc_div2 body-pin current against temperature, bias bench" [list \
            "the model sections of the corners tt, ss_hot and ff_hot, each at the temperature of its row" \
            "low-power mode VDD 0.8 V, VNB 0.4 V, VPB 0.4 V, DC with the clock held low and held high" \
            "each figure is the larger over both clock levels, a lower bound since extraction holds no well junction"] \
            [sweep_seconds $record body_current]] \
        {process temp_c ivnb_na ivpb_na ibias_ua} $rows
    puts "sweeps: tables of [dict get $record command] at commit [dict get $record commit] written to $dest"
}

# the fmax search's resolution in MHz, from its range and its count of steps
proc resolution {run} {
    if {![dict exists $run steps]} {
        fail "an fmax deck gives no count of search steps"
    }
    set params [dict get $run params]
    expr {([dict get $params fhi] - [dict get $params flo]) / 2.0 ** [dict get $run steps] / 1e6}
}

# divides is a count the bench prints as 0 or 1
proc divides {run} {
    set value [dict get $run figures divides]
    if {$value != 0 && $value != 1} {
        fail "a divide run prints divides = $value, neither 0 nor 1"
    }
    return [expr {int($value)}]
}

if {[info exists sweepsLibrary]} {
    return
}

set usage "usage: sweeps.tcl run OUT JOBS | tables OUT DEST"
lassign $argv command
switch -- $command {
    run {
        if {[llength $argv] != 3 || ![string is integer -strict [lindex $argv 2]] || [lindex $argv 2] < 1} {
            fail $usage
        }
        lassign $argv - out jobs
        set named [expr {[info exists env(MAKELEVEL)] ? "make characterise" : "tclsh char/sweeps.tcl run $out $jobs"}]
        simulate $out $jobs $named
    }
    tables {
        if {[llength $argv] != 3} {
            fail $usage
        }
        lassign $argv - out dest
        tables $out $dest
    }
    default {
        fail $usage
    }
}
