# The top Makefile's job count and where a build writes its datasheet, from make -n

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# what make -n prints, with the caller's flags and no MAKEFLAGS of our own
proc dry {args} {
    global root env
    set saved [array get env MAKEFLAGS]
    unset -nocomplain env(MAKEFLAGS) env(MAKELEVEL) env(MFLAGS)
    set failed [catch {exec make -C $root --no-print-directory -n {*}$args 2>@1} output]
    array set env $saved
    if {$failed} {
        error "make -n $args failed: $output"
    }
    return $output
}

proc gds_line {output} {
    set lines [lsearch -all -inline -regexp [split $output \n] {^make\M.*\mgds netlists$}]
    if {[llength $lines] != 1} {
        error "expected one make line for gds, found [llength $lines]"
    }
    return [regsub -all {\s+} [lindex $lines 0] { }]
}

set cores [exec nproc]

test jobs-default "without -j the layouts build one job a core" -body {
    gds_line [dry test]
} -result "make -j$cores gds netlists"

test jobs-caller "the caller's -j reaches the layouts through the jobserver" -body {
    gds_line [dry -j3 test]
} -result "make gds netlists"

test jobs-caller-one "-j1 from the caller builds one at a time" -body {
    gds_line [dry -j1 test]
} -result "make gds netlists"

test build-datasheet "a plain make writes its datasheet under build/" -body {
    set output [dry all]
    list [regexp {char/datasheet\.tcl \S+ build/datasheet/primitives\.md} $output] \
        [regexp {doc/datasheet} $output]
} -result {1 0}

test renew-datasheet "make datasheet renews the committed page" -body {
    regexp {char/datasheet\.tcl \S+ doc/datasheet/primitives\.md} [dry datasheet]
} -result 1

test build-datasheet-divider "a plain make writes the tspc_div2 page under build/" -body {
    regexp {char/datasheet\.tcl \S+ build/datasheet/tspc_div2\.md \S+ tspc_div2} [dry all]
} -result 1

test renew-datasheet-divider "make datasheet renews the committed tspc_div2 page" -body {
    regexp {char/datasheet\.tcl \S+ doc/datasheet/tspc_div2\.md \S+ tspc_div2} [dry datasheet]
} -result 1

# the line before and the line after signoff run
proc around_signoff {output} {
    set lines [split $output \n]
    set at [lsearch -exact $lines "signoff run signoff/hantile.toml"]
    if {$at < 0} {
        error "no signoff run in make -n"
    }
    return [lrange $lines $at-1 $at+1]
}

set stamped {{tclsh char/stamp.tcl start build/signoff/hantile} {signoff run signoff/hantile.toml} {tclsh char/stamp.tcl finish build/signoff/hantile}}

test signoff-stamp "make signoff stamps its run" -body {
    around_signoff [dry signoff]
} -result $stamped

test test-stamp "make test stamps its signoff run" -body {
    around_signoff [dry test]
} -result $stamped

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "make-tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
