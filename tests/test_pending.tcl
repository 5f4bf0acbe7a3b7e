# tools/pending.tcl on small project trees in tests/cases/pending

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases pending]

# another copy of the script can be named, to see which cases it fails;
# argv is emptied because tcltest reads its own options from it
set script [expr {$argc ? [file normalize [lindex $argv 0]] : [file join $root tools pending.tcl]}]
set argv {}

# exit status, and whether the output holds every pattern
proc verdict {tree patterns} {
    global script
    set status [catch {exec tclsh $script $tree 2>@1} output]
    set found {}
    foreach pattern $patterns {
        lappend found [regexp -line -- $pattern $output]
    }
    return [list $status {*}$found]
}

proc tree {name status args} {
    global cases
    test pending-$name "$name gives exit [expr {$status ? {non-zero} : 0}]" -body {
        verdict [file join $cases $name] $args
    } -result [list $status {*}[lrepeat [llength $args] 1]]
}

# every kind absent
tree good 0 {^pending: 12 passed, 0 failed$}

# every kind present
tree built_cell 1 {plan:cell:tspc_div2 is built \(cells/tspc_div2 exists\)}
tree cell_library 1 {plan:cell:tspc_div2 is built \(\[library\] cells names tspc_div2\)}
tree cell_entry 1 {plan:cell:tspc_div2 is built \(a \[\[cell\]\] entry is named tspc_div2\)}
tree built_bench 1 {plan:bench:divide is built \(benches/divide.sp exists\)}
tree bench_entry 1 {plan:bench:divide is built \(a \[\[bench\]\] entry is named divide\)}
tree built_case 1 {plan:case:edge is built \(benches/edge.sp exists\)}
tree built_xcheck 1 {plan:xcheck:power is built \(xcheck/power.py exists\)}
tree built_check 1 {plan:check:latchup is built \(checks/latchup.py exists\)}
tree included_targets 1 {plan:check:latchup is built \(make has a target check-latchup\)} \
    {plan:study:crossings is built \(make has a target crossings\)} {^pending: 0 passed, 2 failed$}
tree fault 1 {plan:fault:delete_iso_ring is built \(a \[\[fault\]\] entry is named delete_iso_ring\)}
tree fault_literal 1 {plan:fault:delete_iso_ring is built \(a \[\[fault\]\] entry is named delete_iso_ring\)}
tree fault_escape 1 {plan:fault:delete_iso_ring is built \(a \[\[fault\]\] entry is named delete_iso_ring\)}
tree stretch 1 {plan:stretch:lpf_droop is built \(its bench lpf_hold is built: benches/lpf_hold.sp exists\)}
tree stretch_literal 1 {plan:stretch:lpf_droop is built \(its bench lpf_hold is built: benches/lpf_hold.sp exists\)}
tree stretch_entry 1 {plan:stretch:lpf_droop is built \(its bench lpf_hold is built: a \[\[bench\]\] entry is named lpf_hold\)}
tree built_primitive 1 {plan:primitive:via_stack is built \(hantile/via.tcl defines hantile::via_stack\)}
tree built_study 1 {plan:study:crossings is built \(make has a target crossings\)}
tree built_datasheet 1 {plan:datasheet:tspc_div2 is built \(doc/datasheet/tspc_div2.md exists\)}
tree built_budget 1 {plan:budget:extracted is built \(doc/ci_budget.rst has a section "Extracted divider"\)}

# rows of make crossings
tree crossing_open 0 {^pending: 1 passed, 0 failed$}
tree built_crossing 1 {plan:crossing:nominal_3ghz is built \(doc/datasheet/data/crossings.tsv gives nominal_3ghz no miss\)}
tree crossing_no_table 1 {plan:crossing:nominal_3ghz cannot be judged: cannot read doc/datasheet/data/crossings.tsv}
tree crossing_no_row 1 {plan:crossing:nominal_3ghz cannot be judged: doc/datasheet/data/crossings.tsv has no row nominal_3ghz}
tree crossing_garbled 1 {plan:crossing:nominal_3ghz cannot be judged: doc/datasheet/data/crossings.tsv cannot be read at}
tree crossing_twice 1 {plan:crossing:nominal_3ghz cannot be judged: doc/datasheet/data/crossings.tsv gives the row nominal_3ghz twice}

# rows that cannot be judged
tree unknown_stretch 1 {plan:stretch:no_such_row cannot be judged: no \[\[spec\]\] row is named no_such_row}
tree not_stretch 1 {plan:stretch:lpf_droop cannot be judged: the \[\[spec\]\] row lpf_droop is no stretch row}
tree stretch_figure 1 {plan:stretch:lpf_droop cannot be judged: .* no figure of the form BENCH.NAME}
tree refused_kind 1 {plan:doc:datasheet cannot be judged: no rule tells when a row of kind doc is built}
tree no_makefile 1 {plan:study:crossings cannot be judged: cannot read Makefile}
tree make_variable 1 {plan:study:crossings cannot be judged: Makefile has a target made from a variable}
tree make_function 1 {plan:study:crossings cannot be judged: Makefile calls a function at the top level}
tree no_budget_page 1 {plan:budget:extracted cannot be judged: cannot read doc/ci_budget.rst}
tree no_primitives 1 {plan:primitive:via_stack cannot be judged: hantile/ holds no Tcl file}
tree fault_number 1 {plan:fault:delete_iso_ring cannot be judged: a \[\[fault\]\] entry has a name that is no string}
tree fault_unnamed 1 {plan:fault:delete_iso_ring cannot be judged: a \[\[fault\]\] entry has no name}

# configuration
tree no_config 1 {^pending: cannot read signoff/hantile.toml \(no such file}
tree no_limits 1 {^pending: cannot read signoff/hantile.limits.toml \(no such file}
tree no_include 1 {^pending: signoff/hantile.toml includes no limits file$}
tree empty_config 1 {^pending: signoff/hantile.toml is empty$}
tree empty_limits 1 {^pending: signoff/hantile.limits.toml is empty$}
tree unreadable_config 1 {^pending: cannot read signoff/hantile.toml \(illegal operation on a directory\)$}
tree garbled_config 1 {^pending: signoff/hantile.toml line 4: unterminated string$}
tree garbled_limits 1 {^pending: signoff/hantile.limits.toml line 5: cannot read the value$}
tree include_glob 1 {^pending: signoff/hantile.toml includes signoff/\*.limits.toml, which cannot be followed$}

# the list itself
tree garbled 1 {line 1 is no row with a reason of three words}
tree missing 1 {^pending: cannot read signoff/pending \(no such file}

# miss rows against the last signoff run
set run {build/signoff/hantile/spec/values\.csv}
tree miss_unmet 0 {^pending: 1 passed, 0 failed$}
tree miss_met 1 {plan:miss:lowpower_2ghz is built \(the last signoff run met it, 7 values from 1\.0 to 1\.0 within min 1\), so its row must go}
tree miss_at_bounds 1 {plan:miss:duty_2ghz is built \(the last signoff run met it, 3 values from 45\.0 to 55\.0 within min 45 and max 55\)}
tree miss_inside_min 1 {plan:miss:duty_2ghz is built \(the last signoff run met it, 3 values from 45\.0001 to 51\.3 within}
tree miss_inside_max 1 {plan:miss:duty_2ghz is built \(the last signoff run met it, 3 values from 49\.1 to 54\.9999 within}
tree miss_past_min_first 0 {^pending: 1 passed, 0 failed$}
tree miss_past_min_last 0 {^pending: 1 passed, 0 failed$}
tree miss_past_max_first 0 {^pending: 1 passed, 0 failed$}
tree miss_past_max_last 0 {^pending: 1 passed, 0 failed$}
tree miss_max_only_met 1 {plan:miss:lpf_droop is built \(the last signoff run met it, 3 values from -0\.5 to 0\.99999 within max 1\)}
tree miss_max_only_past 0 {^pending: 1 passed, 0 failed$}
tree miss_quoted 1 {plan:miss:duty_2ghz is built \(the last signoff run met it, 4 values from 49\.9 to 50\.3 within}
tree miss_not_measured 0 {^pending: 1 passed, 0 failed$}
tree miss_no_bounds_values 1 {plan:miss:edge_nominal is built \(the last signoff run measured it, 3 values from 8\.75 to 20\.0, and it has no min or max\)}
tree miss_no_bounds_open 0 {^pending: 1 passed, 0 failed$}
tree miss_partial 0 {^pending: 1 passed, 0 failed$}
tree miss_partial_no_bounds 0 {^pending: 1 passed, 0 failed$}
tree miss_no_corners 1 {plan:miss:lowpower_2ghz cannot be judged: the \[\[spec\]\] row lowpower_2ghz runs at no corner: the configuration has no \[\[corner\]\]}
tree miss_no_run 1 "plan:miss:lowpower_2ghz cannot be judged: cannot read $run \\(no such file or directory\\), so signoff run signoff/hantile.toml must come first"
tree miss_unreadable_run 1 "plan:miss:lowpower_2ghz cannot be judged: cannot read $run \\(illegal operation on a directory\\), so signoff run"
tree miss_header 1 "plan:miss:lowpower_2ghz cannot be judged: $run has the header \"row,where,value,unit\", not row,where,value,unit,netlist"
tree miss_empty_run 1 "plan:miss:lowpower_2ghz cannot be judged: $run has the header \"\", not"
tree miss_unparsed 1 "plan:miss:lowpower_2ghz cannot be judged: line 4 of $run cannot be read: duty_2ghz,tt,fin=1e9,50\\.2,%,schematic"
tree miss_open_quote 1 "plan:miss:lowpower_2ghz cannot be judged: line 4 of $run cannot be read: lowpower_2ghz,\"ff_hot"
tree miss_nan 1 "plan:miss:lowpower_2ghz cannot be judged: line 3 of $run gives lowpower_2ghz the value \"nan\", which is no finite decimal number"
tree miss_inf 1 "plan:miss:duty_2ghz cannot be judged: line 3 of $run gives duty_2ghz the value \"inf\", which is no finite"
tree miss_overflow 1 "plan:miss:duty_2ghz cannot be judged: line 3 of $run gives duty_2ghz the value \"-1e999\", which is no finite"
tree miss_text 1 "plan:miss:lowpower_2ghz cannot be judged: line 3 of $run gives lowpower_2ghz the value \"yes\", which is no finite"
tree miss_blank_value 1 "plan:miss:lowpower_2ghz cannot be judged: line 3 of $run gives lowpower_2ghz the value \"\", which is no finite"
tree miss_unknown_row 1 {plan:miss:no_such_row cannot be judged: no \[\[spec\]\] row is named no_such_row}
tree miss_not_stretch 1 {plan:miss:nominal_3ghz cannot be judged: the \[\[spec\]\] row nominal_3ghz is no stretch row}
tree miss_bound_text 1 {plan:miss:lowpower_2ghz cannot be judged: the \[\[spec\]\] row lowpower_2ghz has min = "1", which is no finite number}
tree miss_bound_nan 1 {plan:miss:duty_2ghz cannot be judged: the \[\[spec\]\] row duty_2ghz has max = nan, which is no finite number}
tree miss_twice 1 {plan:miss:lpf_droop cannot be judged: 2 \[\[spec\]\] rows are named lpf_droop}

# The project's own list is judged by make check-pending after the signoff
# run, because its miss rows read that run's values and a fresh checkout has none.

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "pending-tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
