#!/usr/bin/env tclsh
# Runs a probe deck from char/probes in build/probe/NAME with the kit's models
# usage: tclsh char/probe.tcl char/probes/NAME.sp

set root [file dirname [file dirname [file normalize [info script]]]]
if {$argc != 1 || ![file exists [lindex $argv 0]]} {
    puts stderr "usage: tclsh char/probe.tcl char/probes/NAME.sp"
    exit 1
}
set deck [file normalize [lindex $argv 0]]
set name [file rootname [file tail $deck]]
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    puts stderr "probe $name: PDK_ROOT is not set, so the kit's model files cannot be read"
    exit 1
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set folder [file join $root build probe $name]
file mkdir $folder

# the deck's includes are relative to char/probes, so it runs from a copy there
set file [open [file join $folder .spiceinit] w]
puts $file "set sourcepath = ( \$sourcepath $kit/libs.tech/ngspice/models )"
puts $file "osdi $kit/libs.tech/ngspice/osdi/psp103.osdi"
close $file
cd $folder
set status [catch {exec ngspice -b $deck >& [file join $folder $name.log]}]
set file [open [file join $folder $name.log]]
set log [read $file]
close $file
foreach line [split $log \n] {
    if {[regexp {^(case|clk_rises|q_rises|[a-z_]+ = )} $line]} {
        puts $line
    }
}
if {$status || [regexp -line {^Error} $log]} {
    puts stderr "probe $name: ngspice failed; see $folder/$name.log"
    exit 1
}
