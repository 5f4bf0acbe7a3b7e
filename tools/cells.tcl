# Every folder under cells/ is a whole cell that sign-off and the ring check know, and every cell
# they name has its folder

source [file join [file dirname [file normalize [info script]]] config.tcl]

# names and well counts of checks/rings.cells
proc ring_cells {root} {
    set counts [dict create]
    set number 0
    foreach line [split [slurp $root checks/rings.cells] \n] {
        incr number
        regsub {#.*} $line {} line
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp {^\s*([A-Za-z0-9_]+)\s+([0-9]+)\s*$} $line - name count]} {
            error "checks/rings.cells line $number \"$line\" is no CELL COUNT"
        }
        if {[dict exists $counts $name]} {
            error "checks/rings.cells names $name twice"
        }
        dict set counts $name $count
    }
    return $counts
}

# problems of one tree, a line each
proc problems {root} {
    set tables [configuration $root]
    set signed [concat [library_cells $tables] [entries $tables cell name]]
    set rings [dict keys [ring_cells $root]]
    set folders [lmap path [glob -nocomplain -types d -directory [file join $root cells] *] {file tail $path}]
    if {![llength $folders]} {
        error "cells/ holds no cell folder"
    }

    set found {}
    foreach cell [lsort $folders] {
        foreach suffix {tcl spice pins} {
            if {![file isfile [file join $root cells $cell $cell.$suffix]]} {
                lappend found "cells/$cell has no $cell.$suffix"
            }
        }
        if {$cell ni $signed} {
            lappend found "cells/$cell is not in signoff/hantile.toml, so sign-off would skip it. Add it to the cells list under \[library\], or give it a \[\[cell\]\] entry"
        }
        if {$cell ni $rings} {
            lappend found "cells/$cell has no line in checks/rings.cells"
        }
    }
    foreach cell [lsort -unique $signed] {
        if {$cell ni $folders} {
            lappend found "signoff/hantile.toml names $cell, which has no folder under cells/"
        }
    }
    foreach cell [lsort $rings] {
        if {$cell ni $folders} {
            lappend found "checks/rings.cells names $cell, which has no folder under cells/"
        }
    }
    set faulty [lsort -unique [lmap problem $found {lindex $problem 0}]]
    return [list [expr {[llength $folders] - [llength [lsearch -all -inline -glob $faulty cells/*]]}] $found]
}

set root [expr {$argc ? [lindex $argv 0] : [file dirname [file dirname [file normalize [info script]]]]}]
if {[catch {problems $root} result]} {
    puts "cells: $result"
    puts "cells: 0 passed, 1 failed"
    exit 1
}
lassign $result passed found
foreach problem $found {
    puts "cells: $problem"
}
puts "cells: $passed passed, [llength $found] failed"
exit [expr {[llength $found] > 0}]
