# Time-step convergence of a bench: every verdict must stay the same when the maximum step is halved

set root [file dirname [file dirname [file normalize [info script]]]]
set program convergence
source [file join $root char readers.tcl]

# the bench's own step divisor, from its first .param line that sets stepdiv
proc stepdiv {deck} {
    foreach line [split [slurp $deck] \n] {
        if {[regexp {^\.param\M.*\mstepdiv=([0-9]+)\M} $line -> divisor]} {
            return $divisor
        }
    }
    fail "$deck sets no stepdiv on a .param line"
}

# the step divisor that a run used, from the deck that signoff wrote beside its log
proc run_stepdiv {deck} {
    if {[catch {deck_param $deck stepdiv} found]} {
        fail "$found, so the step of its run is unknown"
    }
    lassign $found value line
    if {$value <= 0} {
        fail "$deck: cannot read the stepdiv of \"$line\""
    }
    return $value
}

# Verdicts of one run.log in order: search steps ("step N at F Hz: divides D"), then any
# printed divides. A log with neither, or a step line that cannot be read, fails.
proc verdicts {log} {
    set found {}
    foreach line [split [slurp $log] \n] {
        if {[string match "step *" $line]} {
            if {![regexp {^step ([0-9]+) at (.+): divides ([01])\M} $line -> step point verdict]} {
                fail "$log: cannot read the step line \"$line\""
            }
            lappend found "step $step at $point: $verdict"
        } elseif {[regexp {^divides\s*=\s*(\S+)$} $line -> value]} {
            if {![finite $value] || ($value != 0 && $value != 1)} {
                fail "$log: cannot read the verdict \"$line\""
            }
            lappend found "divides: [expr {$value != 0}]"
        }
    }
    if {![llength $found]} {
        fail "$log holds no verdict"
    }
    return $found
}

# run logs of a signoff sim by place, the step divisor taken out of the place's name
proc places {folder} {
    set logs [lsort [glob -nocomplain -directory $folder -- spec/*/*/run.log]]
    if {![llength $logs]} {
        fail "$folder holds no run.log under spec/"
    }
    set found {}
    foreach log $logs {
        set place [regsub {_stepdiv_[0-9.]+} [file tail [file dirname $log]] {}]
        if {[dict exists $found $place]} {
            fail "$folder holds two runs of $place"
        }
        dict set found $place $log
    }
    return $found
}

# The fine run of each place must take half the step of the coarse one, and both must give
# the same verdicts, point by point.
proc compare {coarse fine} {
    set left [places $coarse]
    set right [places $fine]
    set problems {}
    set report {}
    foreach place [lsort -unique [concat [dict keys $left] [dict keys $right]]] {
        if {![dict exists $left $place] || ![dict exists $right $place]} {
            lappend problems "$place was run with one step only"
            continue
        }
        set wide [run_stepdiv [file join [file dirname [dict get $left $place]] run.sp]]
        set narrow [run_stepdiv [file join [file dirname [dict get $right $place]] run.sp]]
        if {$narrow != 2.0 * $wide} {
            lappend problems "$place: the fine run has a stepdiv of $narrow, not twice the coarse run's $wide"
            continue
        }
        set a [verdicts [dict get $left $place]]
        set b [verdicts [dict get $right $place]]
        if {$a eq $b} {
            lappend report "$place: [llength $a] verdicts, the same with half the step"
            continue
        }
        set first 0
        while {[lindex $a $first] eq [lindex $b $first]} {
            incr first
        }
        set with [expr {$first < [llength $a] ? [lindex $a $first] : "no verdict"}]
        set half [expr {$first < [llength $b] ? [lindex $b $first] : "no verdict"}]
        lappend problems "$place: $with with the bench's step, $half with half of it"
    }
    return [list $report $problems]
}

proc simulate {bench corner out divisor pairs} {
    global root
    set options [list --corner $corner --out $out -j 1 --at stepdiv=$divisor]
    foreach pair $pairs {
        lappend options --at $pair
    }
    set start [clock milliseconds]
    if {[catch {exec signoff sim [file join $root signoff hantile.toml] $bench {*}$options 2>@1} output]} {
        fail "signoff sim $bench at stepdiv $divisor failed: $output"
    }
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

set arguments $argv
switch -- [lindex $arguments 0] {
    compare {
        if {[llength $arguments] != 3} {
            fail "usage: convergence.tcl compare COARSE FINE"
        }
        lassign [compare [lindex $arguments 1] [lindex $arguments 2]] report problems
    }
    run {
        if {[llength $arguments] < 4} {
            fail "usage: convergence.tcl run BENCH CORNER OUT \[NAME=VALUE ...\]"
        }
        lassign $arguments - bench corner out
        set pairs [lrange $arguments 4 end]
        set divisor [stepdiv [file join $root benches $bench.sp]]
        file delete -force $out
        set coarse [file join $out stepdiv_$divisor]
        set fine [file join $out stepdiv_[expr {2 * $divisor}]]
        set slow [simulate $bench $corner $coarse $divisor $pairs]
        set fast [simulate $bench $corner $fine [expr {2 * $divisor}] $pairs]
        lassign [compare $coarse $fine] report problems
        lappend report "$bench at $corner: $slow s with a step of a ${divisor}th of the period,\
            $fast s with half of it, one core"
    }
    default {
        fail "usage: convergence.tcl run BENCH CORNER OUT \[NAME=VALUE ...\] | compare COARSE FINE"
    }
}

foreach line $report {
    puts $line
}
foreach problem $problems {
    puts "convergence: FAIL, $problem"
}
set compared [expr {[llength $report] + [llength $problems] - ([lindex $arguments 0] eq "run")}]
puts "convergence: [expr {$compared - [llength $problems]}] passed, [llength $problems] failed"
exit [expr {[llength $problems] > 0}]
