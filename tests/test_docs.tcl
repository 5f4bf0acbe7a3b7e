# tools/doccheck.tcl on small trees in tests/cases/docs and on the project

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases docs]

proc verdict {args} {
    global root
    return [catch {exec tclsh [file join $root tools doccheck.tcl] {*}$args 2>@1}]
}

# exit status and the first problem line
proc outcome {case} {
    global root cases
    set failed [catch {exec tclsh [file join $root tools doccheck.tcl] [file join $cases $case] 2>@1} output]
    return [list $failed [lindex [split $output \n] 0]]
}

foreach {case result message} {
    good           0 {docs: 1 passed, 0 failed}
    stale_review   1 {docs: design_review.rst names plan:check:latchup, which is not in signoff/pending}
    missing_folder 1 {docs: README.md lists tests/cases under tests/, which does not exist}
    missing_file   1 {docs: README.md lists lib/rules.tcl under lib/, which does not exist}
    no_layout      1 {docs: README.md has no Layout section}
    no_rows        1 {docs: README.md's Layout section has no folder rows}
    no_table       1 {docs: design_review.rst holds no table}
    missing_review 1 {docs: cannot read doc/design_review.rst}
    foreign_title  1 {docs: doc/results.rst line 4 cites "Keputusan", a Malay title; cite it in translation as "Results"}
    translated_title 0 {docs: 1 passed, 0 failed}
} {
    test docs-$case "$case gives exit $result with its reason" -body {
        outcome $case
    } -result [list $result $message]
}

test docs-project "the README and the design review name nothing stale" -body {
    verdict
} -result 0

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "docs-tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
