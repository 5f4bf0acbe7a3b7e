#!/usr/bin/env tclsh
# Datasheet pages from the last signoff run and its cross-checks
#   tclsh char/datasheet.tcl ?SIGNOFF? ?OUTPUT? ?XCHECK? ?PAGE? ?CONFIGURATION? ?PICTURE? ?DATA?
# PAGE is primitives (the default) or tspc_div2, PICTURE the layout picture of tspc_div2, and DATA
# the folder of its tables from make crossings and make characterise.
# SIGNOFF.stamp, which make writes around the run, names the commit that the page gives.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here readers.tcl]

if {$argc > 7} {
    fail "usage: datasheet.tcl ?SIGNOFF? ?OUTPUT? ?XCHECK? ?PAGE? ?CONFIGURATION? ?PICTURE? ?DATA?"
}
set page [expr {$argc > 3 ? [lindex $argv 3] : "primitives"}]
if {$page ni {primitives tspc_div2}} {
    fail "no page $page, only primitives and tspc_div2"
}
set signoff [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build signoff hantile]}]
set output [expr {$argc > 1 ? [lindex $argv 1] : [file join $root doc datasheet $page.md]}]
set xcheck [expr {$argc > 2 ? [lindex $argv 2] : [file join $root build xcheck]}]
set config [expr {$argc > 4 ? [lindex $argv 4] : [file join $root signoff hantile.toml]}]
set picture [expr {$argc > 5 ? [lindex $argv 5] : [file join $root doc datasheet ${page}_layout.png]}]
set data [expr {$argc > 6 ? [lindex $argv 6] : [file join $root doc datasheet data]}]

source [file join $here $page.tcl]
