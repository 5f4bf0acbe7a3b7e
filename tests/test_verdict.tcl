# char/verdict.tcl and the stamp check of char/stamp.tcl on small runs in tests/cases/verdict

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases verdict]

# exit status and the output's lines
proc verdict {case} {
    global root cases
    set failed [catch {exec tclsh [file join $root char verdict.tcl] [file join $cases $case run] \
        [file join $cases $case pending] 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    return [list $failed {*}[lmap line $lines {string map [list $cases/ {}] $line}]]
}

foreach {case result} {
    open {0 {signoff: open/run, commit 0123456789ab} {pending: 2 rows open in open/pending} {SIGNOFF OPEN}}
    one_row {0 {signoff: one_row/run, commit 0123456789ab} {pending: 1 row open in one_row/pending} {SIGNOFF OPEN}}
    pass {0 {signoff: pass/run, commit 0123456789ab} {pending: 0 rows open in pass/pending} {SIGNOFF PASS}}
    fail {1 {signoff: fail/run, commit 0123456789ab} {pending: 2 rows open in fail/pending} {SIGNOFF FAIL}}
    partial {1 {signoff: partial/run, commit 0123456789ab} {pending: 2 rows open in partial/pending} {SIGNOFF PARTIAL}}
    replaced {1 {verdict: FAIL, replaced/run/report.json is not the report that replaced/run.stamp names, so its verdict is not the stamped run's}}
    no_stamp {1 {verdict: FAIL, no stamp no_stamp/run.stamp, so the commit of the run is unknown. make signoff writes it once signoff finishes}}
    no_report {1 {verdict: FAIL, cannot read no_report/run/report.json}}
    garbled_report {1 {verdict: FAIL, report.json is not JSON: unexpected token "" at position 6; expecting STRING}}
    unknown_verdict {1 {verdict: FAIL, report.json gives the verdict "MAYBE"}}
    garbled_pending {1 {verdict: FAIL, garbled_pending/pending line 2 is no row of a key and a reason: oops}}
    no_pending {1 {verdict: FAIL, cannot read no_pending/pending}}
} {
    test verdict-$case "$case ends with its verdict or fails with its reason" -body {
        verdict $case
    } -result $result
}

# exit status and the first line of the stamp check
proc check {case} {
    global root cases
    set failed [catch {exec tclsh [file join $root char stamp.tcl] check [file join $cases $case run] 2>@1} output]
    return [list $failed [string map [list $cases/ {}] [lindex [split $output \n] 0]]]
}

foreach {case result} {
    open {0 {}}
    replaced {1 {stamp: FAIL, replaced/run/report.json is not the report that replaced/run.stamp names, so another signoff run wrote it. make signoff runs the whole sign-off again, and make signoff-part ONLY=... runs a part into build/signoff/part}}
    no_stamp {1 {stamp: FAIL, no stamp no_stamp/run.stamp, so the commit of the run is unknown. make signoff writes it once signoff finishes}}
    no_report {1 {stamp: FAIL, no_report/run holds no report.json, so the stamped run is gone. make signoff runs it again}}
} {
    test stamp-check-$case "the stamp check on $case" -body {
        check $case
    } -result $result
}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "verdict-tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
