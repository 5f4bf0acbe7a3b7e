#!/usr/bin/env tclsh
# The last lines of make and make test: the stamped run's verdict and the open rows of signoff/pending
#   tclsh char/verdict.tcl RUN [PENDING]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set program verdict
source [file join $here readers.tcl]

if {$argc < 1 || $argc > 2} {
    fail "usage: verdict.tcl RUN \[PENDING\]"
}
set run [lindex $argv 0]
set pending [expr {$argc == 2 ? [lindex $argv 1] : "signoff/pending"}]

# the stamped report, of the tree as it is
lassign [stamped_run $run $root] report origin
set verdict [dict get $report verdict]
if {$verdict ni {PASS OPEN PARTIAL FAIL ERROR}} {
    fail "report.json gives the verdict \"$verdict\""
}

# open rows: a key and a reason
set rows 0
set number 0
foreach line [split [slurp [file join $root $pending]] \n] {
    incr number
    set line [string trim $line]
    if {$line eq {} || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^[A-Za-z0-9_*.-]+(:[A-Za-z0-9_*.-]+)+\s+\S} $line]} {
        fail "$pending line $number is no row of a key and a reason: $line"
    }
    incr rows
}

set made "commit [dict get $origin commit]"
if {[llength [dict get $origin changed]] > 0} {
    append made " with uncommitted changes"
}

puts "signoff: $run, $made"
puts "pending: $rows [expr {$rows == 1 ? {row} : {rows}}] open in $pending"
puts "SIGNOFF $verdict"
exit [expr {$verdict in {PASS OPEN} ? 0 : 1}]
