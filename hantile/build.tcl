# Magic batch build of one cell folder

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root hantile]

# files of the tree read while the cell is drawn
set readFiles {}

proc note_read {root command operation} {
    global readFiles
    set path [lindex $command end]
    if {[lindex $command 0] eq "open"} {
        set mode [expr {[llength $command] > 2 ? [lindex $command 2] : "r"}]
        if {![string match r* $mode] && $mode ne "RDONLY"} {
            return
        }
        set path [lindex $command 1]
    }
    if {![file isfile $path]} {
        return
    }
    set path [file normalize $path]
    if {[string first $root/ $path] == 0 && $path ni $readFiles} {
        lappend readFiles $path
    }
}

# The list of what the script read, one path a line from the project's root, which the Makefile
# takes as the GDS's prerequisites
proc write_inputs {root path readFiles} {
    set file [open $path.part w]
    foreach name $readFiles {
        puts $file [string range $name [string length $root/] end]
    }
    close $file
    file rename -force $path.part $path
}

proc build_cell {root cell out} {
    global readFiles
    trace add execution source enter [list note_read $root]
    trace add execution open enter [list note_read $root]
    package require hantile
    set script [file join $root cells $cell $cell.tcl]
    if {![file exists $script]} {
        error "no layout script $script"
    }
    set hantile::pintable::file [file join $root cells $cell $cell.pins]
    drc off
    crashbackups stop
    cellname create $cell
    load $cell
    box values 0 0 0 0
    uplevel #0 [list source $script]
    trace remove execution source enter [list note_read $root]
    trace remove execution open enter [list note_read $root]

    file mkdir $out
    set target [file join $out $cell.gds]
    gds write $target.part
    file rename -force $target.part $target
    write_inputs $root [file join $out $cell.inputs] $readFiles
}

if {[catch {build_cell $root $env(CELL) $env(OUT)} problem]} {
    puts stderr "build of $env(CELL) failed: $problem"
    exit 1
}
puts "built $env(CELL)"
exit 0
