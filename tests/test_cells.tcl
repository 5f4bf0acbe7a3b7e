# tools/cells.tcl on small trees in tests/cases/cells and on the project

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases cells]

# exit status and the first line
proc outcome {tree} {
    global root
    set failed [catch {exec tclsh [file join $root tools cells.tcl] $tree 2>@1} output]
    return [list $failed [lindex [split $output \n] 0]]
}

foreach {case result message} {
    good           0 {cells: 2 passed, 0 failed}
    unlisted       1 {cells: cells/tap is not in signoff/hantile.toml, so sign-off would skip it. Add it to the cells list under [library], or give it a [[cell]] entry}
    no_folder      1 {cells: signoff/hantile.toml names buf, which has no folder under cells/}
    no_pins        1 {cells: cells/tap has no tap.pins}
    no_ring_line   1 {cells: cells/tap has no line in checks/rings.cells}
    stray_ring     1 {cells: checks/rings.cells names buf, which has no folder under cells/}
    bad_ring_line  1 {cells: checks/rings.cells line 2 "tap none" is no CELL COUNT}
    garbled_config 1 {cells: signoff/hantile.toml line 3: expected ]}
    no_config      1 {cells: cannot read signoff/hantile.toml (no such file or directory)}
    empty          1 {cells: cells/ holds no cell folder}
} {
    test cells-$case "$case gives exit $result with its reason" -body {
        outcome [file join $cases $case]
    } -result [list $result $message]
}

test cells-project "every cell folder is signed off and ring-checked, and every named cell has its folder" -body {
    lindex [outcome $root] 0
} -result 0

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "cells-tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
