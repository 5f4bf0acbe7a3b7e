# Cases of make crossings on the extracted divider, at every corner

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools toml.tcl]

# The edge search runs at 10 MHz, where equal edges up to 40 ns fit. fmin at 0.72 V has both
# body pins at 0.4 V and is held to the limit of fmin_lowpower, its list looking for a window.
set cases {
    edge_nominal {edge_limit {fin=10e6 cload=1e-14 vfbb=0.0}}
    edge_lowpower {edge_limit {fin=10e6 cload=1e-14 vdd=0.8 vfbb=0.4}}
    fmin_072 {fmin {cload=1e-14 vdd=0.72 vfbb=0.4}}
}

proc fail {message} {
    puts "crossings: FAIL, $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} file]} {
        fail "cannot read $path"
    }
    set text [read $file]
    close $file
    return $text
}

# corner names and the max of one row, from the limits file
proc limits {path row} {
    if {[catch {toml::parse [slurp $path]} tables]} {
        fail "cannot read $path: $tables"
    }
    set corners {}
    set bound {}
    foreach table $tables {
        lassign $table header kind values
        if {$header eq "corner" && [dict exists $values name]} {
            lappend corners [lindex [dict get $values name] 1]
        }
        if {$header eq "spec" && [dict exists $values name] && [lindex [dict get $values name] 1] eq $row} {
            if {![dict exists $values max]} {
                fail "$path gives $row no max"
            }
            set bound [lindex [dict get $values max] 1]
        }
    }
    if {![llength $corners] || $bound eq ""} {
        fail "$path lacks its corners or the row $row"
    }
    return [list $corners $bound]
}

# the figures printed in one run.log, as a dict
proc printed {log} {
    set found {}
    foreach line [split [slurp $log] \n] {
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "$log: cannot read \"$line\""
            }
            if {[dict exists $found $name]} {
                fail "$log prints $name twice"
            }
            dict set found $name $value
        }
    }
    return $found
}

# one line a corner for each case, and the misses
proc judge {out limits} {
    global cases
    lassign [limits $limits fmin_lowpower] corners bound
    set lines {}
    set misses {}
    dict for {name case} $cases {
        lassign $case bench
        set logs [glob -nocomplain -directory [file join $out $name spec $bench] -- */run.log]
        foreach corner $corners {
            set mine [lsearch -all -inline -glob $logs "*/spec/$bench/${corner}_*/run.log"]
            if {[llength $mine] != 1} {
                lappend misses "$name $corner: [llength $mine] runs, not one"
                continue
            }
            set figures [printed [lindex $mine 0]]
            switch -- $bench {
                edge_limit {
                    if {[dict exists $figures edge_ns] && ![dict exists $figures edge_lower_ns]} {
                        lappend lines "$name $corner: divides with edges up to [dict get $figures edge_ns] ns"
                    } elseif {[dict exists $figures edge_lower_ns] && ![dict exists $figures edge_ns]} {
                        lappend lines "$name $corner: divides at the top of the search,\
                            [dict get $figures edge_lower_ns] ns, a lower bound"
                    } else {
                        lappend misses "$name $corner: no edge figure"
                    }
                }
                fmin {
                    if {![dict exists $figures fmin_mhz]} {
                        lappend misses "$name $corner: no fmin figure"
                        continue
                    }
                    set fmin [dict get $figures fmin_mhz]
                    if {[dict exists $figures window_mhz]} {
                        lappend misses "$name $corner: fmin $fmin MHz, the list failing up to\
                            [dict get $figures window_mhz] MHz above the bisection's result"
                    } elseif {$fmin > $bound} {
                        lappend misses "$name $corner: fmin $fmin MHz, above $bound MHz"
                    } else {
                        lappend lines "$name $corner: fmin $fmin MHz"
                    }
                }
            }
        }
    }
    return [list $lines $misses]
}

proc simulate {out jobs corners} {
    global root cases
    dict for {name case} $cases {
        lassign $case bench pairs
        set options [list --corner [join $corners ,] --out [file join $out $name] -j $jobs]
        foreach pair $pairs {
            lappend options --at $pair
        }
        if {[catch {exec signoff sim [file join $root signoff hantile.toml] $bench {*}$options 2>@1} output]} {
            fail "signoff sim $bench for $name failed: $output"
        }
    }
}

lassign $argv command out third
switch -- $command {
    run {
        if {[llength $argv] != 3 || ![string is integer -strict $third]} {
            fail "usage: crossings.tcl run OUT JOBS"
        }
        set limits [file join $root signoff hantile.limits.toml]
        file delete -force $out
        simulate $out $third [lindex [limits $limits fmin_lowpower] 0]
    }
    judge {
        if {[llength $argv] != 3} {
            fail "usage: crossings.tcl judge OUT LIMITS"
        }
        set limits $third
    }
    default {
        fail "usage: crossings.tcl run OUT JOBS | judge OUT LIMITS"
    }
}

lassign [judge $out $limits] lines misses
foreach line $lines {
    puts $line
}
foreach miss $misses {
    puts "crossings: FAIL, $miss"
}
puts "crossings: [llength $lines] passed, [llength $misses] failed"
exit [expr {[llength $misses] > 0}]
