# Search benches of tspc_div2 on ranges they must refuse, through signoff sim on the schematic at tt

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# runs one bench with the given parameters; returns {output logs}
proc sim {bench args} {
    global root
    set folder [file join $root build test benches $bench]
    set options {}
    foreach at $args {
        lappend options --at $at
    }
    catch {exec signoff sim [file join $root signoff hantile.toml] $bench --schematic --corner tt \
        --out $folder {*}$options 2>@1} output
    set logs {}
    foreach log [lsort [glob -nocomplain [file join $folder spec $bench * run.log]]] {
        set file [open $log]
        append logs [read $file]
        close $file
    }
    return [list $output $logs]
}

proc figures {output name} {
    regexp -all -- "\\m$name=\[-0-9.eE+\]+" $output
}

test edge-too-slow "an edge range whose top does not fit the period gives no figure" -body {
    lassign [sim edge ehi=30e-9] output logs
    list [figures $output edge_ns] [regexp -all {edges of 3E-08 s do not fit} $logs]
} -result {0 2}

test edge-fits "the largest edge that fits 20 MHz is accepted and runs" -body {
    lassign [sim edge ehi=20e-9 elo=19e-9] output logs
    list [regexp -all {do not fit} $logs] [regexp -all {step 1 at an edge of 2E-08 s} $logs]
} -result {0 2}

test fmax-top-divides "an fmax range whose top still divides gives no figure" -body {
    lassign [sim fmax fhi=2e9] output logs
    list [figures $output fmax_ghz] [regexp -all {the top of the range 2E\+09 Hz still divides} $logs]
} -result {0 2}

test fmin-top-fails "an fmin search whose top does not divide gives no figure" -body {
    lassign [sim fmin cload=1e-9] output logs
    list [figures $output fmin_mhz] [regexp -all {no division at the top of the range} $logs]
} -result {0 2}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "benches-tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
