# char/convergence.tcl on run folders written here: verdicts that agree, differ or cannot be read

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests files.tcl]
set scratch [file join $root build test convergence]
set cases [file join $root tests cases convergence]

# a signoff sim folder holding one deck and one run.log a place, the deck at a step divisor
proc folder {name logs divisor} {
    global scratch cases
    set top [file join $scratch $name]
    file mkdir $top
    set deck [string map [list @STEPDIV@ $divisor] [slurp [file join $cases fmin.sp]]]
    dict for {place text} $logs {
        spit [file join $top spec fmin $place run.sp] $deck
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

proc case {name coarse fine {divisors {200.0 400.0}}} {
    global scratch
    file delete -force [file join $scratch $name]
    lassign $divisors wide narrow
    list [folder $name/coarse $coarse $wide] [folder $name/fine $fine $narrow]
}

# the fine run's decks changed by string map
proc edit_fine {folders map} {
    foreach deck [glob [file join [lindex $folders 1] spec fmin * run.sp]] {
        set text [slurp $deck]
        set changed [string map $map $text]
        if {$changed eq $text} {
            error "$deck holds none of $map"
        }
        spit $deck $changed
    }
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

# The step of each run, from its own deck
test same-step "two runs of the same step fail, though their verdicts agree" -body {
    lassign [compare {*}[case same-step [list $place $search] [list $place $search] {200.0 200.0}]] status output
    list $status [regexp "$place: the fine run has a stepdiv of 200.0, not twice the coarse run's 200.0" $output] \
        [regexp {0 passed, 1 failed} $output]
} -result {1 1 1}

test step-swapped "a coarse run with half the fine run's step fails" -body {
    lassign [compare {*}[case step-swapped [list $place $search] [list $place $search] {400.0 200.0}]] status output
    list $status [regexp {the fine run has a stepdiv of 200.0, not twice the coarse run's 400.0} $output]
} -result {1 1}

test step-near "a fine stepdiv just off twice the coarse one fails on either side" -body {
    lassign [compare {*}[case step-low [list $place $search] [list $place $search] {200.0 399.0}]] low first
    lassign [compare {*}[case step-high [list $place $search] [list $place $search] {200.0 400.001}]] high second
    list $low [regexp {stepdiv of 399.0, not twice} $first] $high [regexp {stepdiv of 400.001, not twice} $second]
} -result {1 1 1 1}

test step-written "a stepdiv written as an integer on one side passes" -body {
    lassign [compare {*}[case step-written [list $place $search] [list $place $search] {200 400.0}]] status output
    list $status [regexp {1 passed, 0 failed} $output]
} -result {0 1}

test step-last "the bench's own stepdiv counts where signoff sets none after it" -body {
    set folders [case step-last [list $place $search] [list $place $search]]
    edit_fine $folders [list ".endc\n.param vdd=0.8\n.param cload=1e-14\n.param stepdiv=400.0\n" ".endc\n"]
    lassign [compare {*}$folders] status output
    list $status [regexp {the fine run has a stepdiv of 200, not twice the coarse run's 200.0} $output]
} -result {1 1}

test step-continued "a stepdiv on a continuation line counts" -body {
    set folders [case step-continued [list $place $search] [list $place $search]]
    edit_fine $folders [list ".param stepdiv=400.0\n.param vfbb=0.4\n.end" ".param vfbb=0.4\n+ stepdiv=300\n.end"]
    lassign [compare {*}$folders] status output
    list $status [regexp {the fine run has a stepdiv of 300, not twice} $output]
} -result {1 1}

test step-bench-value "a stepdiv in the bench's own notation ahead of the run's is passed over" -body {
    set folders [case step-bench-value [list $place $search] [list $place $search]]
    edit_fine $folders [list ".param stepdiv=400.0" ".param stepdiv={2*stepbase}\n.param stepdiv=400.0"]
    lassign [compare {*}$folders] status output
    list $status [regexp {1 passed, 0 failed} $output]
} -result {0 1}

test step-subcircuit "a stepdiv inside a subcircuit does not count" -body {
    set folders [case step-subcircuit [list $place $search] [list $place $search]]
    edit_fine $folders [list "\n.end" "\n.subckt spare a\n.param stepdiv=200\n.ends\n.end"]
    lassign [compare {*}$folders] status output
    list $status [regexp {1 passed, 0 failed} $output]
} -result {0 1}

test step-altered "a deck that alters stepdiv in its control section fails" -body {
    set folders [case step-altered [list $place $search] [list $place $search]]
    edit_fine $folders {{alterparam fin = 1e6} {alterparam stepdiv = 200}}
    lassign [compare {*}$folders] status output
    list $status [regexp {alters stepdiv in its control section} $output]
} -result {1 1}

test step-no-deck "a run without its deck fails" -body {
    lassign [case step-no-deck [list $place $search] [list $place $search]] coarse fine
    file delete [file join $coarse spec fmin $place run.sp]
    lassign [compare $coarse $fine] status output
    list $status [regexp "$place/run.sp is missing, so the step of its run is unknown" $output]
} -result {1 1}

test step-none "a deck that sets no stepdiv fails" -body {
    set folders [case step-none [list $place $search] [list $place $search]]
    edit_fine $folders {{.param stepdiv=400.0} {} { stepdiv=200} {} stepdiv={stepdiv} {}}
    lassign [compare {*}$folders] status output
    list $status [regexp {run.sp sets no stepdiv} $output]
} -result {1 1}

foreach {name value} {hex 0x190 inf inf overflow 1e999 zero 0 expression {{800/2}}} {
    test step-$name "a stepdiv of $value fails" -body {
        set folders [case step-$name [list $place $search] [list $place $search]]
        edit_fine $folders [list {.param stepdiv=400.0} ".param stepdiv=$value"]
        lassign [compare {*}$folders] status output
        list $status [string match "*cannot read the stepdiv of \".param stepdiv=$value\"*" $output]
    } -result {1 1}
}

test divides-hex "a printed divides in hexadecimal fails" -body {
    lassign [compare {*}[case divides-hex [list $place "divides = 0x1\n"] [list $place "divides = 0x1\n"]]] \
        status output
    list $status [regexp {cannot read the verdict "divides = 0x1"} $output]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "convergence-tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
