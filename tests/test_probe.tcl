# The probe runner: it must fail on a bad call or a deck that ngspice refuses

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set runner [file join $root char probe.tcl]

test no-deck "a call without a deck fails" -body {
    catch {exec tclsh $runner 2>@1}
} -result 1

test missing-deck "a deck that does not exist fails" -body {
    catch {exec tclsh $runner [file join $root tests cases probes absent.sp] 2>@1}
} -result 1

test garbled-deck "a deck that ngspice refuses fails" -body {
    catch {exec tclsh $runner [file join $root tests cases probes garbled.sp] 2>@1}
} -result 1

# exit status and output of a run with PDK_ROOT unset, or set to value
proc with_root {value deck} {
    global runner
    set saved [array get ::env PDK_ROOT]
    if {$value eq "unset"} {
        unset -nocomplain ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $value
    }
    try {
        set failed [catch {exec tclsh $runner $deck 2>@1} output]
    } finally {
        unset -nocomplain ::env(PDK_ROOT)
        array set ::env $saved
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $failed $output]
}

set divider [file join $root tests cases probes divider.sp]

test good-deck "a deck that runs prints its figures" -body {
    with_root $::env(PDK_ROOT) $divider
} -result {0 {half = 6.000000e-01}}

test no-pdk-root "without PDK_ROOT the kit is not looked for elsewhere" -body {
    list [with_root unset $divider] [with_root {} $divider]
} -result [lrepeat 2 {1 {probe divider: PDK_ROOT is not set, so the kit's model files cannot be read}}]

test other-pdk-root "a PDK_ROOT without the kit fails" -body {
    lindex [with_root [file join $root tests cases probes nokit] $divider] 0
} -result 1

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "probe: $passed passed, $failed failed"
exit [expr {$failed > 0}]
