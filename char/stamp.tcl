#!/usr/bin/env tclsh
# The stamp of a signoff run, which names the commit and sources that the datasheet pages come from
#   tclsh char/stamp.tcl start RUN    before signoff run
#   tclsh char/stamp.tcl finish RUN   after it, once it has written RUN/report.json
#   tclsh char/stamp.tcl check RUN    before reading the run: the stamp names RUN/report.json and the tree
#   tclsh char/stamp.tcl sources      the files that start takes, one a line, for make

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set program stamp
source [file join $here readers.tcl]

if {$argc == 1 && [lindex $argv 0] eq "sources"} {
    puts [join [source_files $root] \n]
    exit 0
}
if {$argc != 2 || [lindex $argv 0] ni {start finish check}} {
    fail "usage: stamp.tcl start|finish|check RUN, or stamp.tcl sources"
}
lassign $argv step run
set stamp [stamp_file $run]
set started "[string trimright $run /].start"

proc put {path text} {
    file mkdir [file dirname $path]
    set file [open $path.part w]
    puts -nonewline $file $text
    close $file
    file rename -force $path.part $path
}

# The sources are taken before the run, because an edit while it runs must not be put down as
# what it read. The old stamp goes first, so a run that stops half way leaves none.
if {$step eq "start"} {
    file delete $stamp $started
    if {[catch {exec -ignorestderr git -C $root rev-parse --verify HEAD} commit]} {
        fail "cannot name the commit: $commit"
    }
    set text "commit $commit\n"
    foreach file [uncommitted $root] {
        append text "changed $file\n"
    }
    dict for {file sum} [source_sums $root] {
        append text "input $sum $file\n"
    }
    put $started $text
    exit 0
}

if {$step eq "check"} {
    stamped_run $run $root
    exit 0
}

if {![file isfile $started]} {
    fail "no $started, which stamp.tcl start writes before the run"
}
set taken [read_stamp $started {commit inputs}]
if {![file isfile [file join $run report.json]]} {
    fail "$run holds no report.json, so signoff did not finish"
}
set text "commit [dict get $taken commit]\nreport [dict get [sums $run report.json] report.json]\n"
foreach file [dict get $taken changed] {
    append text "changed $file\n"
}
dict for {file sum} [dict get $taken inputs] {
    append text "input $sum $file\n"
}
put $stamp $text
file delete $started
set changed [llength [dict get $taken changed]]
puts "stamp: $stamp names commit [string range [dict get $taken commit] 0 11][expr {$changed ? ", $changed sources changed" : ""}]"
