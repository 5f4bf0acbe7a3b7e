# The top Makefile's job count and where a build writes its datasheet, from make -n

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# what make -n prints, with the caller's flags and no MAKEFLAGS of our own
proc dry {args} {
    global root env
    set saved [array get env MAKEFLAGS]
    unset -nocomplain env(MAKEFLAGS) env(MAKELEVEL) env(MFLAGS)
    set failed [catch {exec make -C $root --no-print-directory -n {*}$args 2>@1} output]
    array set env $saved
    if {$failed} {
        error "make -n $args failed: $output"
    }
    return $output
}

proc gds_line {output} {
    set lines [lsearch -all -inline -regexp [split $output \n] {^make\M.*\mgds netlists$}]
    if {[llength $lines] != 1} {
        error "expected one make line for gds, found [llength $lines]"
    }
    return [regsub -all {\s+} [lindex $lines 0] { }]
}

set cores [exec nproc]

test jobs-default "without -j the layouts build one job a core" -body {
    gds_line [dry test]
} -result "make -j$cores gds netlists"

test jobs-caller "the caller's -j reaches the layouts through the jobserver" -body {
    gds_line [dry -j3 test]
} -result "make gds netlists"

test jobs-caller-one "-j1 from the caller builds one at a time" -body {
    gds_line [dry -j1 test]
} -result "make gds netlists"

test build-datasheet "a plain make writes its datasheet under build/" -body {
    set output [dry all]
    list [regexp {char/datasheet\.tcl \S+ build/datasheet/primitives\.md} $output] \
        [regexp {doc/datasheet} $output]
} -result {1 0}

test renew-datasheet "make datasheet renews the committed page" -body {
    regexp {char/datasheet\.tcl \S+ doc/datasheet/primitives\.md} [dry datasheet]
} -result 1

test build-datasheet-divider "a plain make writes the tspc_div2 page under build/" -body {
    regexp {char/datasheet\.tcl \S+ build/datasheet/tspc_div2\.md \S+ tspc_div2} [dry all]
} -result 1

test renew-datasheet-divider "make datasheet renews the committed tspc_div2 page" -body {
    regexp {char/datasheet\.tcl \S+ doc/datasheet/tspc_div2\.md \S+ tspc_div2} [dry datasheet]
} -result 1

# the line before and the line after signoff run
proc around_signoff {output} {
    set lines [split $output \n]
    set at [lsearch -exact $lines "signoff run signoff/hantile.toml"]
    if {$at < 0} {
        error "no signoff run in make -n"
    }
    return [lrange $lines $at-1 $at+1]
}

set stamped {{tclsh char/stamp.tcl start build/signoff/hantile} {signoff run signoff/hantile.toml} {tclsh char/stamp.tcl finish build/signoff/hantile}}

test signoff-stamp "make signoff stamps its run" -body {
    around_signoff [dry signoff]
} -result $stamped

test test-stamp "make test stamps its signoff run" -body {
    around_signoff [dry test]
} -result $stamped

# what the last line of a dry run is
proc last_line {output} {
    return [lindex [lsearch -all -inline -not -exact [split $output \n] {}] end]
}

test all-verdict "make ends with the verdict and the pending count" -body {
    last_line [dry all]
} -result {tclsh char/verdict.tcl build/signoff/hantile}

test test-verdict "make test ends with the verdict and the pending count" -body {
    last_line [dry test]
} -result {tclsh char/verdict.tcl build/signoff/hantile}

test signoff-verdict "make signoff ends with the verdict and the pending count" -body {
    last_line [dry signoff]
} -result {tclsh char/verdict.tcl build/signoff/hantile}

test signoff-part "a part of signoff is written beside the stamped run" -body {
    set output [dry signoff-part ONLY=drc,lvs]
    list [regexp -line {^signoff run signoff/hantile.toml --only drc,lvs --out build/signoff/part$} $output] \
        [regexp {stamp\.tcl} $output]
} -result {1 0}

# A small tree of the project in a scratch folder: the Makefile, hantile/, two cells, the
# configuration and the scripts around signoff run. git init lets the Makefile list what signoff reads.
set scratch [makeDirectory make_tree]
set tree [file join $scratch tree]
file delete -force $tree
file mkdir $tree/cells $tree/checks $tree/tools
foreach path {Makefile .gitignore hantile char signoff benches checks/checks.mk checks/own.mk tools/cells.tcl tools/config.tcl
        tools/toml.tcl cells/prim_inv_1x cells/tspc_div2} {
    file copy [file join $root $path] [file join $tree $path]
}
exec git -C $tree init -q

# make in the tree: exit status and output
proc in_tree {args} {
    global tree env
    set saved [array get env MAKEFLAGS]
    unset -nocomplain env(MAKEFLAGS) env(MAKELEVEL) env(MFLAGS)
    set failed [catch {exec make -C $tree --no-print-directory {*}$args 2>@1} output]
    array set env $saved
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $failed $output]
}

# the index of the first line that matches, or -1
proc first {output pattern} {
    return [lsearch -regexp [split $output \n] $pattern]
}

test fresh-all-order "make -j8 all on a fresh tree runs signoff once, before the cross-checks" -body {
    lassign [in_tree -n -j8 all] status output
    set runs [llength [lsearch -all -exact [split $output \n] "signoff run signoff/hantile.toml"]]
    list $status $runs [expr {[first $output {^signoff run }] < [first $output {xcheck/inv_delay\.py}]}]
} -result {0 1 1}

test fresh-xcheck "make xcheck on a fresh tree runs signoff first" -body {
    lassign [in_tree -n xcheck] status output
    list $status [expr {[first $output {^signoff run }] >= 0}] \
        [expr {[first $output {^signoff run }] < [first $output {xcheck/inv_delay\.py}]}]
} -result {0 1 1}

# the layouts and netlists of the tree, built once
test tree-builds "the scratch tree builds its layouts and netlist" -body {
    lassign [in_tree -j2 build/gds/prim_inv_1x.gds build/gds/tspc_div2.gds build/netlist/tspc_div2.spice] status output
    expr {$status ? $output : 0}
} -result 0

# Every source an hour back, the lists of inputs, the builds, then the run and its stamp after
# them, so that the tree is up to date.
set now [clock seconds]
proc settle {} {
    global tree now
    foreach path [exec find $tree -path $tree/.git -prune -o -type f -print] {
        file mtime $path [expr {$now - 3600}]
    }
    foreach path [glob -nocomplain $tree/build/gds/*.inputs] {
        file mtime $path [expr {$now - 1800}]
    }
    foreach path [glob -nocomplain $tree/build/gds/*.gds $tree/build/netlist/*.spice] {
        file mtime $path [expr {$now - 1200}]
    }
    file mkdir $tree/build/signoff/hantile
    set file [open $tree/build/signoff/hantile/report.json w]
    puts $file {{"verdict": "OPEN", "figures": {}}}
    close $file
    file mtime $tree/build/signoff/hantile/report.json [expr {$now - 600}]
    close [open $tree/build/signoff/hantile.stamp w]
    file mtime $tree/build/signoff/hantile.stamp [expr {$now - 300}]
}

# whether make would build the cell's GDS again once path is newer than it
proc rebuilds {cell path} {
    global tree now
    settle
    if {$path ne {}} {
        file mtime [file join $tree $path] $now
    }
    lindex [in_tree -q build/gds/$cell.gds] 0
}

foreach {name cell path result} {
    settled       tspc_div2   {}                              0
    script        tspc_div2   cells/tspc_div2/tspc_div2.tcl   1
    pins          tspc_div2   cells/tspc_div2/tspc_div2.pins  1
    sizing        tspc_div2   cells/tspc_div2/sizing.tcl      1
    library       tspc_div2   hantile/column.tcl              1
    rules         tspc_div2   hantile/rules.tcl               1
    build         tspc_div2   hantile/build.tcl               1
    schematic     tspc_div2   cells/tspc_div2/tspc_div2.spice 0
    inv-pins      prim_inv_1x cells/prim_inv_1x/prim_inv_1x.pins 1
    inv-other     prim_inv_1x cells/tspc_div2/sizing.tcl      0
} {
    test gds-depends-$name "the GDS of $cell after an edit of [expr {$path eq {} ? {nothing} : $path}]" -body {
        rebuilds $cell $path
    } -result $result
}

test gds-depends-list "a GDS without its list of inputs is built again" -body {
    settle
    file rename $tree/build/gds/tspc_div2.inputs $tree/tspc_div2.inputs
    set status [lindex [in_tree -q build/gds/tspc_div2.gds] 0]
    file rename $tree/tspc_div2.inputs $tree/build/gds/tspc_div2.inputs
    set status
} -result 1

test gds-depends-deleted "an input that is gone from the tree does not stop the build's check" -body {
    settle
    set file [open $tree/build/gds/prim_inv_1x.inputs a]
    puts $file hantile/gone.tcl
    close $file
    lindex [in_tree -q build/gds/prim_inv_1x.gds] 0
} -result 0

test make-readable "tools/pending.tcl can read the project's Makefile" -body {
    set failed [catch {exec tclsh [file join $root tools pending.tcl] $root 2>@1} output]
    regexp -line {calls a function|made from a variable|cannot be followed} $output
} -result 0

test stamp-current "a stamped run newer than its sources is not run again for the cross-checks" -body {
    settle
    lassign [in_tree -n xcheck] status output
    list $status [first $output {^signoff run }]
} -result {0 -1}

test stamp-source "a run older than a bench is run again for the cross-checks" -body {
    settle
    file mtime $tree/benches/divide.sp $now
    lassign [in_tree -n xcheck] status output
    list $status [expr {[first $output {^signoff run }] >= 0}]
} -result {0 1}

test stamp-replaced "a report.json newer than the stamp, from a run that make did not stamp, is run again" -body {
    settle
    file mtime $tree/build/signoff/hantile/report.json $now
    lassign [in_tree -n xcheck] status output
    list $status [expr {[first $output {^signoff run }] >= 0}]
} -result {0 1}

test signoff-forced "make signoff runs signoff while the stamp is current" -body {
    settle
    lassign [in_tree -n signoff] status output
    list $status [expr {[first $output {^signoff run }] >= 0}]
} -result {0 1}

test signoff-part-named "make signoff-part without ONLY stops with what to give" -body {
    settle
    lassign [in_tree signoff-part] status output
    list $status [regexp -line {^signoff-part: name the checks or groups, as in make signoff-part ONLY=drc,lvs$} $output]
} -result {1 1}

# without a kit folder
proc without_pdk_root {args} {
    global root
    set status [catch {exec env -u PDK_ROOT -u MAKEFLAGS -u MAKELEVEL -u MFLAGS {*}$args 2>@1} output]
    list $status $output
}

test no-pdk-root "make stops and names PDK_ROOT where it is not set" -body {
    lassign [without_pdk_root make -C $root --no-print-directory -n gds] status output
    list $status [regexp {PDK_ROOT is not set} $output] [regexp {magic} $output]
} -result {1 1 0}

test no-pdk-root-empty "an empty PDK_ROOT is refused as an unset one" -body {
    lassign [without_pdk_root PDK_ROOT= make -C $root --no-print-directory -n gds] status output
    list $status [regexp {PDK_ROOT is not set} $output]
} -result {1 1}

test deps-no-pdk-root "tools/deps.sh stops and names PDK_ROOT where it is not set" -body {
    lassign [without_pdk_root sh [file join $root tools deps.sh]] status output
    list $status [regexp {PDK_ROOT is not set} $output]
} -result {1 1}

test deps-no-kit "tools/deps.sh stops where PDK_ROOT holds no ihp-sg13g2" -body {
    lassign [without_pdk_root PDK_ROOT=[file join $root tests cases nokit] sh [file join $root tools deps.sh]] status output
    list $status [regexp {kit is missing under} $output]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "make-tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
