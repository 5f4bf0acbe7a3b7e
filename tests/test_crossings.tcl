# char/crossings.tcl judging run folders written here, against a small limits file

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build test crossings]
set limits [file join $root tests cases crossings limits.toml]

proc spit {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# a crossings folder: every case at both corners with good figures, changed by the overrides
# given as {case corner} text pairs
proc crossings {name {overrides {}}} {
    global scratch
    set top [file join $scratch $name]
    file delete -force $top
    set good {
        edge_nominal {edge_limit "edge_lower_ns = 4.000000e+01\n"}
        edge_lowpower {edge_limit "edge_ns = 2.500000e+01\n"}
        fmin_072 {fmin "fmin_mhz = 3.278120e+00\n"}
    }
    foreach corner {tt ss_cold} {
        dict for {case pair} $good {
            lassign $pair bench text
            if {[dict exists $overrides [list $case $corner]]} {
                set text [dict get $overrides [list $case $corner]]
            }
            if {$text ne "absent"} {
                spit [file join $top $case spec $bench ${corner}_cload_1e-14 run.log] $text
            }
        }
    }
    return $top
}

proc judge {folder {limits {}}} {
    global root
    if {$limits eq ""} {
        set limits $::limits
    }
    set status [catch {exec tclsh [file join $root char crossings.tcl] judge $folder $limits} output]
    return [list $status $output]
}

test good "every case at every corner gives its figure" -body {
    lassign [judge [crossings good]] status output
    list $status [regexp {6 passed, 0 failed} $output] [regexp {edge_nominal tt: .* lower bound} $output] \
        [regexp {edge_lowpower ss_cold: divides with edges up to 2.5} $output]
} -result {0 1 1 1}

test fmin-on-limit "fmin at exactly the limit passes" -body {
    lindex [judge [crossings on-limit {{fmin_072 tt} "fmin_mhz = 20\n"}]] 0
} -result 0

test fmin-past-limit "fmin just past the limit fails" -body {
    lassign [judge [crossings past-limit {{fmin_072 ss_cold} "fmin_mhz = 20.001\n"}]] status output
    list $status [regexp {fmin_072 ss_cold: fmin 20.001 MHz, above 20 MHz} $output]
} -result {1 1}

test fmin-window "a window above the bisection's result fails, whatever fmin" -body {
    lassign [judge [crossings window {{fmin_072 tt} "fmin_mhz = 7\nwindow_mhz = 5\n"}]] status output
    list $status [regexp {failing up to 5 MHz} $output]
} -result {1 1}

test fmin-missing "a run without fmin fails" -body {
    lassign [judge [crossings no-fmin {{fmin_072 tt} "step 0 at 1E+08 Hz: divides 0\n"}]] status output
    list $status [regexp {fmin_072 tt: no fmin figure} $output]
} -result {1 1}

test edge-both "a run printing both edge figures fails" -body {
    lassign [judge [crossings both {{edge_nominal tt} "edge_ns = 3\nedge_lower_ns = 4\n"}]] status output
    list $status [regexp {edge_nominal tt: no edge figure} $output]
} -result {1 1}

test edge-none "a run printing no edge figure fails" -body {
    lassign [judge [crossings none {{edge_lowpower ss_cold} "edge: no division at the bottom\n"}]] status output
    list $status [regexp {edge_lowpower ss_cold: no edge figure} $output]
} -result {1 1}

test corner-absent "a corner without a run fails" -body {
    lassign [judge [crossings absent {{edge_nominal ss_cold} absent}]] status output
    list $status [regexp {edge_nominal ss_cold: 0 runs, not one} $output]
} -result {1 1}

test garbled "a figure that is no number fails" -body {
    lassign [judge [crossings garbled {{fmin_072 tt} "fmin_mhz = seven\n"}]] status output
    list $status [regexp {cannot read "fmin_mhz = seven"} $output]
} -result {1 1}

test twice "a figure printed twice fails" -body {
    lassign [judge [crossings twice {{fmin_072 tt} "fmin_mhz = 3\nfmin_mhz = 4\n"}]] status output
    list $status [regexp {prints fmin_mhz twice} $output]
} -result {1 1}

test no-row "a limits file without the fmin row fails" -body {
    set other [file join $scratch no-row.toml]
    spit $other "kind = \"analog\"\n\n\[\[corner\]\]\nname = \"tt\"\n"
    lassign [judge [crossings no-row] $other] status output
    list $status [regexp {lacks its corners or the row fmin_lowpower} $output]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "crossings-tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
