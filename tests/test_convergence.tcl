# char/convergence.tcl on run folders written here: verdicts that agree, differ or cannot be read

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build test convergence]

proc spit {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# a signoff sim folder holding one run.log a place
proc folder {name logs} {
    global scratch
    set top [file join $scratch $name]
    file mkdir $top
    dict for {place text} $logs {
        spit [file join $top spec fmin $place run.log] $text
    }
    return $top
}

proc compare {coarse fine} {
    global root
    set status [catch {exec tclsh [file join $root char convergence.tcl] compare $coarse $fine} output]
    return [list $status $output]
}

set search [join {
    "step 0 at 100000000 Hz: divides 1 with 16 rises"
    "step 1 at 1000000 Hz: divides 0 with 32 rises"
    "step 2 at 1E+07 Hz: divides 1 with 16 rises"
    "fmin_mhz = 1.0000000000e+01"
    ""
} \n]
set place ff_hot_cload_1e-14_vdd_0.8_vfbb_0.4

proc case {name coarse fine} {
    global scratch
    file delete -force [file join $scratch $name]
    list [folder $name/coarse $coarse] [folder $name/fine $fine]
}

test same "the same verdicts at every point pass" -body {
    lassign [compare {*}[case same [list $place $search] [list ${place}_stepdiv_400.0 $search]]] status output
    list $status [regexp {3 verdicts, the same with half the step} $output] [regexp {1 passed, 0 failed} $output]
} -result {0 1 1}

test changed "a verdict that changes with half the step fails" -body {
    set changed [string map {"1E+07 Hz: divides 1" "1E+07 Hz: divides 0"} $search]
    lassign [compare {*}[case changed [list $place $search] [list $place $changed]]] status output
    list $status [regexp {step 2 at 1E\+07 Hz: 1 with the bench's step, step 2 at 1E\+07 Hz: 0 with half} $output]
} -result {1 1}

test changed-other-way "a verdict that changes the other way fails too" -body {
    set changed [string map {"1000000 Hz: divides 0" "1000000 Hz: divides 1"} $search]
    lassign [compare {*}[case changed-back [list $place $changed] [list $place $search]]] status output
    list $status [regexp {step 1 at 1000000 Hz: 1 with the bench's step, step 1 at 1000000 Hz: 0} $output]
} -result {1 1}

test longer "a search that runs one more step with half the step fails" -body {
    set longer "${search}step 3 at 3E+06 Hz: divides 1 with 16 rises\n"
    lassign [compare {*}[case longer [list $place $search] [list $place $longer]]] status output
    list $status [regexp {no verdict with the bench's step} $output]
} -result {1 1}

test printed "a printed divides is compared too" -body {
    lassign [compare {*}[case printed [list $place "divides = 1.000000e+00\n"] \
        [list $place "divides = 0.000000e+00\n"]]] status output
    list $status [regexp {divides: 1 with the bench's step, divides: 0 with half} $output]
} -result {1 1}

test printed-same "the same printed divides passes" -body {
    lassign [compare {*}[case printed-same [list $place "divides = 1.000000e+00\n"] \
        [list $place "divides = 1.000000e+00\n"]]] status output
    set status
} -result 0

test garbled-step "a step line that cannot be read fails" -body {
    set garbled [string map {"divides 0 with" "divides maybe with"} $search]
    lassign [compare {*}[case garbled [list $place $garbled] [list $place $search]]] status output
    list $status [regexp {cannot read the step line} $output]
} -result {1 1}

test garbled-divides "a printed divides that is no 0 or 1 fails" -body {
    lassign [compare {*}[case garbled-divides [list $place "divides = 0.5\n"] [list $place "divides = 0.5\n"]]] \
        status output
    list $status [regexp {cannot read the verdict} $output]
} -result {1 1}

test no-verdict "a log without a verdict fails" -body {
    lassign [compare {*}[case none [list $place "fmin_mhz = 1\n"] [list $place "fmin_mhz = 1\n"]]] status output
    list $status [regexp {holds no verdict} $output]
} -result {1 1}

test one-side "a place run with one step only fails, on either side" -body {
    set other tt_cload_1e-14_vfbb_0.0
    lassign [compare {*}[case one-side [list $place $search $other $search] [list $place $search]]] a first
    lassign [compare {*}[case other-side [list $place $search] [list $place $search $other $search]]] b second
    list $a [regexp {tt_cload_1e-14_vfbb_0.0 was run with one step only} $first] \
        $b [regexp {tt_cload_1e-14_vfbb_0.0 was run with one step only} $second]
} -result {1 1 1 1}

test empty "a folder without run logs fails" -body {
    file delete -force [file join $scratch empty]
    file mkdir [file join $scratch empty coarse] [file join $scratch empty fine]
    lassign [compare [file join $scratch empty coarse] [file join $scratch empty fine]] status output
    list $status [regexp {holds no run.log} $output]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "convergence-tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
