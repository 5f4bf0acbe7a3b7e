# char/verdict.tcl and the stamp check of char/stamp.tcl on small runs in tests/cases/verdict

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests files.tcl]
set cases [file join $root tests cases verdict]
set scratch [file join $root build test verdict]
file delete -force $scratch
file mkdir $scratch

# the files of one folder laid over another
proc overlay {from to} {
    foreach path [glob -nocomplain -directory $from *] {
        set target [file join $to [file tail $path]]
        if {[file isdirectory $path]} {
            file mkdir $target
            overlay $path $target
        } else {
            file copy -force $path $target
        }
    }
}

# A scratch repository that the scripts run in, because the stamp must name one of its commits
# and the sources of its tree. The first commit holds an older bench, the second the bench of the
# cases' reports, and the third changes a note outside the sources, so the second and third
# commits have the same sources.
# It is made in a temporary folder outside the project, and git is told of no other repository,
# so that a failed git init cannot leave the commands below to run on the project's own.
unset -nocomplain env(GIT_DIR) env(GIT_WORK_TREE) env(GIT_INDEX_FILE)
set repository [file join [exec mktemp -d] repository]
file mkdir [file join $repository char] [file join $repository tools]
foreach script {char/verdict.tcl char/stamp.tcl char/readers.tcl tools/toml.tcl} {
    file copy [file join $root $script] [file join $repository $script]
}
exec -ignorestderr git -C $repository init -q
if {[exec git -C $repository rev-parse --show-toplevel] ne [file normalize $repository]} {
    puts "git init made no repository in $repository"
    exit 1
}

proc git {args} {
    global repository
    return [exec -ignorestderr git -C $repository -c user.name=verdict-tests -c user.email=verdict-tests@localhost \
        -c commit.gpgsign=false {*}$args]
}

# the input lines that stamp.tcl start takes of the tree as it is
proc tree_sums {} {
    global repository scratch
    set run [file join $scratch taken]
    exec tclsh [file join $repository char stamp.tcl] start $run
    set sums [dict create]
    foreach line [split [slurp $run.start] \n] {
        if {[regexp {^input (\S+) (\S+)$} $line - sum file]} {
            dict set sums $file $sum
        }
    }
    file delete $run.start
    return $sums
}

set commits [dict create foreign 0123456789abcdef0123456789abcdef01234567]
set shorts [dict create]
set sums [dict create]
foreach {name commit} {first stale second same third head} {
    overlay [file join $cases commits $name] $repository
    git add -A
    git commit -q -m $name
    dict set commits $commit [git rev-parse HEAD]
    dict set shorts $commit [git rev-parse --short HEAD]
    dict set sums $commit [tree_sums]
}

# A stamp beside the run, of HEAD, the run's report.json and the tree's sources, changed by
# options: commit (a name in commits), inputs (a name in sums), report (a sum), changed (a file
# listed as changed), and zero, drop or add followed by a file.
proc stamp {run options} {
    global commits sums
    set commit head
    set inputs head
    set changed {}
    set report [string repeat 0 64]
    if {[file isfile [file join $run report.json]]} {
        set report [sha256 [file join $run report.json]]
    }
    foreach {key value} $options {
        switch -- $key {
            commit {set commit $value}
            inputs {set inputs $value}
            report {set report $value}
            changed {lappend changed $value}
        }
    }
    set inputs [dict get $sums $inputs]
    foreach {key value} $options {
        switch -- $key {
            zero {dict set inputs $value [string repeat 0 64]}
            drop {dict unset inputs $value}
            add {dict set inputs $value [string repeat 2 64]}
        }
    }
    set text "commit [dict get $commits $commit]\nreport $report\n"
    foreach file $changed {
        append text "changed $file\n"
    }
    dict for {file sum} $inputs {
        append text "input $sum $file\n"
    }
    spit [string trimright $run /].stamp $text
}

# Each run: the case folder that it copies and how its stamp differs, or none for no stamp
set runs {
    open            {open {}}
    one_row         {one_row {}}
    pass            {pass {}}
    fail            {fail {}}
    partial         {partial {}}
    replaced        {replaced {report ffffffffffffffffffffffffffffffffffffffffffffffffffffffffffffffff}}
    no_stamp        {no_stamp none}
    no_report       {no_report {}}
    nothing         {no_report none}
    garbled_report  {garbled_report {}}
    unknown_verdict {unknown_verdict {}}
    garbled_pending {garbled_pending {}}
    no_pending      {no_pending {}}
    same_sources    {open {commit same}}
    stale           {stale {commit stale inputs stale}}
    stale_zeroed    {pass {commit same zero cells/inv/inv.tcl}}
    stale_commit    {pass {commit stale}}
    stale_listed    {pass {commit stale changed benches/divide.sp}}
    stale_other     {pass {commit stale changed cells/inv/inv.tcl}}
    old_zeroed      {pass {commit stale zero cells/inv/inv.tcl}}
    zeroed          {pass {zero cells/inv/inv.tcl}}
    zeroed_read     {pass {zero benches/divide.sp}}
    source_added    {pass {drop cells/inv/inv.tcl}}
    source_gone     {pass {add cells/gone/gone.tcl}}
    foreign         {pass {commit foreign}}
    read_other      {read_other {}}
    no_inputs       {no_inputs {}}
}
dict for {name run} $runs {
    lassign $run case options
    file copy [file join $cases $case] [file join $scratch $name]
    if {$options ne "none"} {
        stamp [file join $scratch $name run] $options
    }
}

# results with the commits of the scratch repository put in
proc expected {result} {
    global shorts
    return [string map [list @head@ [dict get $shorts head] @same@ [dict get $shorts same] \
        @stale@ [dict get $shorts stale]] $result]
}

# exit status and the output's lines
proc verdict {name} {
    global repository scratch
    set failed [catch {exec tclsh [file join $repository char verdict.tcl] [file join $scratch $name run] \
        [file join $scratch $name pending] 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    return [list $failed {*}[lmap line $lines {string map [list $scratch/ {}] $line}]]
}

set renew "make signoff runs the whole sign-off again, and make signoff-part ONLY=... runs a part into build/signoff/part"

foreach {name result} [list \
    open {0 {signoff: open/run, commit @head@} {pending: 2 rows open in open/pending} {SIGNOFF OPEN}} \
    one_row {0 {signoff: one_row/run, commit @head@} {pending: 1 row open in one_row/pending} {SIGNOFF OPEN}} \
    pass {0 {signoff: pass/run, commit @head@} {pending: 0 rows open in pass/pending} {SIGNOFF PASS}} \
    fail {1 {signoff: fail/run, commit @head@} {pending: 2 rows open in fail/pending} {SIGNOFF FAIL}} \
    partial {1 {signoff: partial/run, commit @head@} {pending: 2 rows open in partial/pending} {SIGNOFF PARTIAL}} \
    replaced [list 1 "verdict: FAIL, replaced/run/report.json is not the report that replaced/run.stamp names, so another signoff run wrote it. $renew"] \
    no_stamp {1 {verdict: FAIL, no stamp no_stamp/run.stamp, so the commit of the run is unknown. make signoff writes it once signoff finishes}} \
    no_report {1 {verdict: FAIL, no_report/run holds no report.json, so the stamped run is gone. make signoff runs it again}} \
    nothing {1 {verdict: FAIL, no stamp nothing/run.stamp, so the commit of the run is unknown. make signoff writes it once signoff finishes}} \
    garbled_report {1 {verdict: FAIL, report.json is not JSON: unexpected token "" at position 6; expecting STRING}} \
    unknown_verdict {1 {verdict: FAIL, report.json gives the verdict "MAYBE"}} \
    garbled_pending {1 {verdict: FAIL, garbled_pending/pending line 2 is no row of a key and a reason: oops}} \
    no_pending {1 {verdict: FAIL, cannot read no_pending/pending}} \
    same_sources {0 {signoff: same_sources/run, commit @same@} {pending: 2 rows open in same_sources/pending} {SIGNOFF OPEN}} \
    stale {1 {verdict: FAIL, stale/run is the run of commit @stale@, and the tree has changed since in: benches/divide.sp. Run make signoff again}} \
    stale_zeroed {1 {verdict: FAIL, stale_zeroed/run is the run of commit @same@, and the tree has changed since in: cells/inv/inv.tcl. Run make signoff again}} \
    stale_commit {1 {verdict: FAIL, stale_commit/run.stamp names commit @stale@, and the tree's sources differ from it in: benches/divide.sp, which the stamp does not list as changed. Run make signoff again}} \
    stale_listed {0 {signoff: stale_listed/run, commit @stale@ with uncommitted changes} {pending: 0 rows open in stale_listed/pending} {SIGNOFF PASS}} \
    stale_other {1 {verdict: FAIL, stale_other/run.stamp names commit @stale@, and the tree's sources differ from it in: benches/divide.sp, which the stamp does not list as changed. Run make signoff again}} \
    old_zeroed {1 {verdict: FAIL, old_zeroed/run is the run of commit @stale@, and the tree has changed since in: cells/inv/inv.tcl. Run make signoff again}} \
    zeroed {1 {verdict: FAIL, zeroed/run is the run of commit @head@, and the tree has changed since in: cells/inv/inv.tcl. Run make signoff again}} \
    zeroed_read {1 {verdict: FAIL, report.json gives benches/divide.sp the sha256 a934b4f7751aed4a2c197e4885ed76fafed9bff7306cea27e7fb63b1fa400fa9, and zeroed_read/run.stamp 0000000000000000000000000000000000000000000000000000000000000000. Run make signoff again}} \
    source_added {1 {verdict: FAIL, source_added/run is the run of commit @head@, and the tree has changed since in: cells/inv/inv.tcl. Run make signoff again}} \
    source_gone {1 {verdict: FAIL, source_gone/run is the run of commit @head@, and the tree has changed since in: cells/gone/gone.tcl. Run make signoff again}} \
    foreign {1 {verdict: FAIL, foreign/run.stamp names commit 0123456789abcdef0123456789abcdef01234567, which this repository does not hold. Run make signoff again}} \
    read_other {1 {verdict: FAIL, report.json gives benches/divide.sp the sha256 5555555555555555555555555555555555555555555555555555555555555555, and read_other/run.stamp a934b4f7751aed4a2c197e4885ed76fafed9bff7306cea27e7fb63b1fa400fa9. Run make signoff again}} \
    no_inputs {1 {verdict: FAIL, report.json lists no inputs}} \
] {
    test verdict-$name "$name ends with its verdict or fails with its reason" -body {
        verdict $name
    } -result [expected $result]
}

# exit status and the first line of the stamp check
proc check {name} {
    global repository scratch
    set failed [catch {exec tclsh [file join $repository char stamp.tcl] check [file join $scratch $name run] 2>@1} output]
    return [list $failed [string map [list $scratch/ {}] [lindex [split $output \n] 0]]]
}

foreach {name result} [list \
    open {0 {}} \
    pass {0 {}} \
    same_sources {0 {}} \
    unknown_verdict {0 {}} \
    replaced [list 1 "stamp: FAIL, replaced/run/report.json is not the report that replaced/run.stamp names, so another signoff run wrote it. $renew"] \
    no_stamp {1 {stamp: FAIL, no stamp no_stamp/run.stamp, so the commit of the run is unknown. make signoff writes it once signoff finishes}} \
    no_report {1 {stamp: FAIL, no_report/run holds no report.json, so the stamped run is gone. make signoff runs it again}} \
    nothing {1 {stamp: FAIL, no stamp nothing/run.stamp, so the commit of the run is unknown. make signoff writes it once signoff finishes}} \
    garbled_report {1 {stamp: FAIL, report.json is not JSON: unexpected token "" at position 6; expecting STRING}} \
    stale {1 {stamp: FAIL, stale/run is the run of commit @stale@, and the tree has changed since in: benches/divide.sp. Run make signoff again}} \
    stale_zeroed {1 {stamp: FAIL, stale_zeroed/run is the run of commit @same@, and the tree has changed since in: cells/inv/inv.tcl. Run make signoff again}} \
    stale_commit {1 {stamp: FAIL, stale_commit/run.stamp names commit @stale@, and the tree's sources differ from it in: benches/divide.sp, which the stamp does not list as changed. Run make signoff again}} \
    stale_listed {0 {}} \
    old_zeroed {1 {stamp: FAIL, old_zeroed/run is the run of commit @stale@, and the tree has changed since in: cells/inv/inv.tcl. Run make signoff again}} \
    zeroed_read {1 {stamp: FAIL, report.json gives benches/divide.sp the sha256 a934b4f7751aed4a2c197e4885ed76fafed9bff7306cea27e7fb63b1fa400fa9, and zeroed_read/run.stamp 0000000000000000000000000000000000000000000000000000000000000000. Run make signoff again}} \
    zeroed {1 {stamp: FAIL, zeroed/run is the run of commit @head@, and the tree has changed since in: cells/inv/inv.tcl. Run make signoff again}} \
    source_added {1 {stamp: FAIL, source_added/run is the run of commit @head@, and the tree has changed since in: cells/inv/inv.tcl. Run make signoff again}} \
    source_gone {1 {stamp: FAIL, source_gone/run is the run of commit @head@, and the tree has changed since in: cells/gone/gone.tcl. Run make signoff again}} \
    foreign {1 {stamp: FAIL, foreign/run.stamp names commit 0123456789abcdef0123456789abcdef01234567, which this repository does not hold. Run make signoff again}} \
    read_other {1 {stamp: FAIL, report.json gives benches/divide.sp the sha256 5555555555555555555555555555555555555555555555555555555555555555, and read_other/run.stamp a934b4f7751aed4a2c197e4885ed76fafed9bff7306cea27e7fb63b1fa400fa9. Run make signoff again}} \
    no_inputs {1 {stamp: FAIL, report.json lists no inputs}} \
] {
    test stamp-check-$name "the stamp check on $name" -body {
        check $name
    } -result [expected $result]
}

# make signoff and make test: stamp.tcl start and finish around the run, then the stamp check
# and the verdict on the tree as it was
test stamp-written "a stamp that stamp.tcl writes passes the check and gives the verdict at once" -body {
    set run [file join $scratch written run]
    file copy [file join $cases open] [file join $scratch written]
    exec tclsh [file join $repository char stamp.tcl] start $run
    exec tclsh [file join $repository char stamp.tcl] finish $run
    list [check written] [verdict written]
} -result [expected {{0 {}} {0 {signoff: written/run, commit @head@} {pending: 2 rows open in written/pending} {SIGNOFF OPEN}}}]

# the tree after the stamp: a source edited, a source added, and a file outside the sources added
foreach {name path text result} {
    edited benches/divide.sp "* divide bench of the verdict tests, edited\n"
        {1 {stamp: FAIL, open/run is the run of commit @head@, and the tree has changed since in: benches/divide.sp. Run make signoff again}}
    untracked cells/inv/extra.tcl "# a second script\n"
        {1 {stamp: FAIL, open/run is the run of commit @head@, and the tree has changed since in: cells/inv/extra.tcl. Run make signoff again}}
    outside doc/extra.md "Another note.\n"
        {0 {}}
} {
    test stamp-tree-$name "the stamp check and the verdict after a file of the tree is $name" -body {
        set target [file join $repository $path]
        set existed [file exists $target]
        if {$existed} {
            set kept [slurp $target]
        }
        spit $target $text
        try {
            list [check open] [lindex [verdict open] 0]
        } finally {
            if {$existed} {
                spit $target $kept
            } else {
                file delete $target
            }
        }
    } -result [expected [list $result [lindex $result 0]]]
}

# A run made with an uncommitted source, which is committed after it. This test commits to the
# scratch repository, so it goes last.
test stamp-committed "a run of an uncommitted source still passes once that source is committed" -body {
    set run [file join $scratch committed run]
    file copy [file join $cases open] [file join $scratch committed]
    set target [file join $repository cells inv inv.tcl]
    spit $target "# layout script of the verdict tests, edited\n"
    exec tclsh [file join $repository char stamp.tcl] start $run
    exec tclsh [file join $repository char stamp.tcl] finish $run
    set before [list [check committed] [lindex [verdict committed] 1]]
    git commit -q -a -m edited
    list {*}$before [check committed] [lindex [verdict committed] 1] [string match "*\nchanged cells/inv/inv.tcl\n*" [slurp $run.stamp]]
} -result [expected {{0 {}} {signoff: committed/run, commit @head@ with uncommitted changes} {0 {}} {signoff: committed/run, commit @head@ with uncommitted changes} 1}]

file delete -force [file dirname $repository]
set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "verdict-tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
