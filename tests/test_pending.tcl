# tools/pending.tcl on small project trees in tests/cases/pending

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases pending]

proc verdict {case} {
    global root cases
    return [catch {exec tclsh [file join $root tools pending.tcl] [file join $cases $case] 2>@1}]
}

foreach {case result} {
    good 0
    built_cell 1
    garbled 1
    missing 1
    fault 1
    stretch 1
    unknown_stretch 1
} {
    test pending-$case "$case gives exit [expr {$result ? {non-zero} : 0}]" -body {
        verdict $case
    } -result $result
}

test pending-project "the project's own list names nothing built" -body {
    catch {exec tclsh [file join $root tools pending.tcl] 2>@1}
} -result 0

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "pending-tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
