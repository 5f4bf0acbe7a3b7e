# tools/doccheck.tcl on small trees in tests/cases/docs and on the project

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases docs]

proc verdict {args} {
    global root
    return [catch {exec tclsh [file join $root tools doccheck.tcl] {*}$args 2>@1}]
}

foreach {case result} {
    good           0
    stale_review   1
    missing_folder 1
    missing_file   1
    no_layout      1
    no_rows        1
    no_table       1
    missing_review 1
} {
    test docs-$case "$case gives exit [expr {$result ? {non-zero} : 0}]" -body {
        verdict [file join $cases $case]
    } -result $result
}

test docs-project "the README and the design review name nothing stale" -body {
    verdict
} -result 0

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "docs-tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
