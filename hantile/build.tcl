# Magic batch build of one cell folder

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root hantile]

proc build_cell {root cell out} {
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
    file mkdir $out
    set partial [file join $out $cell.gds.part]
    gds write $partial
    file rename -force $partial [file join $out $cell.gds]
}

if {[catch {build_cell $root $env(CELL) $env(OUT)} problem]} {
    puts stderr "build of $env(CELL) failed: $problem"
    exit 1
}
puts "built $env(CELL)"
exit 0
