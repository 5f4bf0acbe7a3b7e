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

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "probe: $passed passed, $failed failed"
exit [expr {$failed > 0}]
