# Magic batch build of one cell folder

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root hantile]

# files of the tree read while the cell is drawn, for make's dependency file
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

# The dependency file beside the GDS. It is written before the GDS, so that it is the older of the
# two, because make builds a GDS again when its .d is missing or newer.
proc write_depends {root target readFiles} {
    set relative {}
    foreach path $readFiles {
        lappend relative [string range $path [string length $root/] end]
    }
    set text "$target:"
    foreach path $relative {
        append text " \\\n  $path"
    }
    append text "\n"

    # a deleted input must not stop make before it rebuilds
    foreach path $relative {
        append text "\n$path:\n"
    }
    set file [open $target.d.part w]
    puts -nonewline $file $text
    close $file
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
    write_depends $root $target $readFiles
    gds write $target.part
    file rename -force $target.d.part $target.d
    file rename -force $target.part $target
}

if {[catch {build_cell $root $env(CELL) $env(OUT)} problem]} {
    puts stderr "build of $env(CELL) failed: $problem"
    exit 1
}
puts "built $env(CELL)"
exit 0
