# The datasheet generator on a good run and on damaged copies of it

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set fixtures [file join $root tests fixtures datasheet]
set scratch [file join $root build test datasheet]
file delete -force $scratch
file mkdir $scratch

proc generate {signoff {xcheck {}}} {
    global root fixtures scratch
    if {$xcheck eq {}} {
        set xcheck [file join $fixtures xcheck]
    }
    set output [file join $scratch out.md]
    file delete $output
    set failed [catch {exec tclsh [file join $root char datasheet.tcl] $signoff $output $xcheck 2>@1} message]
    return [list $failed [file exists $output]]
}

# a copy of the good run with one file replaced by text
proc damaged {name file text} {
    global fixtures scratch
    set folder [file join $scratch $name]
    file copy -force [file join $fixtures good] $folder
    set out [open [file join $folder $file] w]
    puts -nonewline $out $text
    close $out
    return $folder
}

# a copy of the good run with a regsub applied to each line of values.csv
proc edited {name pattern replacement} {
    global fixtures
    set file [open [file join $fixtures good spec values.csv]]
    set text [read $file]
    close $file
    set count [regsub -all -line $pattern $text $replacement text]
    if {$count == 0} {
        error "$pattern is not in values.csv"
    }
    return [damaged $name spec/values.csv $text]
}

proc page {} {
    global scratch
    set file [open [file join $scratch out.md]]
    set text [read $file]
    close $file
    return $text
}

test good "a good run gives a page" -body {
    generate [file join $fixtures good]
} -result {0 1}

test good-rows "the page holds every corner of a row" -body {
    generate [file join $fixtures good]
    regexp -line {^\| prim_tspc2_1x CLK rising to OUT falling, 10 fF \| ps \| extracted( \| [0-9.]+){7} \|$} [page]
} -result 1

test good-netlist "every row of the good run names the extracted netlist" -body {
    generate [file join $fixtures good]
    set text [page]
    list [regexp -all -line {^\| prim_\w+ .* \| extracted( \| [-0-9.e+]+){7} \|$} $text] \
        [regexp -all -line {^\| prim_\w+ .* \| schematic \|} $text] \
        [string match "*Every figure is simulated on the netlist that Magic extracted*" $text]
} -result {22 0 1}

test schematic-rows "rows from the schematic say so, and the page does not claim extraction" -body {
    lassign [generate [edited schematic {^(inv_vm_nominal,.*),layout$} {\1,schematic}]] failed written
    set text [page]
    list $failed $written \
        [regexp -line {^\| prim_inv_1x switching threshold \| V \| schematic( \| [0-9.]+){7} \|$} $text] \
        [regexp -all -line {^\| prim_\w+ .* \| extracted \|} $text] \
        [string match "*netlist that Magic extracted from the layout, with its wiring*" $text] \
        [string match "*Every figure is simulated on the netlist that Magic extracted*" $text]
} -result {0 1 1 21 1 0}

test schematic-mim "MIM rows from the schematic drop the wiring paragraph" -body {
    generate [edited schematic_mim {^(mim_u2_c1,.*),layout$} {\1,schematic}]
    set text [page]
    list [string match "*C1 measured this way holds its wiring*" $text] [string match "*from the schematic hold no wiring*" $text]
} -result {0 1}

test mixed-netlist "a row measured on both netlists fails" -body {
    generate [edited mixed {^(inv_vm_nominal,tt .*),layout$} {\1,schematic}]
} -result {1 0}

test unknown-netlist "a netlist that is neither layout nor schematic fails" -body {
    generate [edited unknown {^(tg_ca,tt,.*),layout$} {\1,magic}]
} -result {1 0}

test other-unit "a row in two units fails" -body {
    generate [edited units {^(mim_c1,ss_hot,[0-9.]+),fF,} {\1,pF,}]
} -result {1 0}

test twice "a row given twice at one corner fails" -body {
    generate [edited twice {^(swn_ca,tt,.*)$} "\\1\n\\1"]
} -result {1 0}

foreach {name value} {inf inf negative-inf -Inf nan NaN huge 1e400 hexadecimal 0x10} {
    test value-$name "a value of $value fails" -body {
        generate [edited value_$name {^(inv_tphl_nominal,tt vfbb=0.0),[0-9.]+,} "\\1,$value,"]
    } -result {1 0}
}

test empty-figures "a report with no figures fails" -body {
    generate [damaged empty report.json "{\"verdict\": \"OPEN\", \"figures\": {}}"]
} -result {1 0}

test no-areas "a report with figures but no areas fails" -body {
    generate [damaged no_areas report.json "{\"verdict\": \"OPEN\", \"figures\": {\"spec.mim_c1\": 28.2943}}"]
} -result {1 0}

test missing-area "a report without the area of a cell in the tables fails" -body {
    set file [open [file join $fixtures good report.json]]
    set text [read $file]
    close $file
    regsub {\s*"prim_mim_u2.area_um2": [0-9.]+,} $text {} text
    generate [damaged missing_area report.json $text]
} -result {1 0}

foreach {name value} {huge 1e400 zero 0 negative -963.6} {
    test area-$name "an area of $value fails" -body {
        set file [open [file join $fixtures good report.json]]
        set text [read $file]
        close $file
        regsub {"prim_mim_u4.area_um2": [0-9.]+} $text "\"prim_mim_u4.area_um2\": $value" text
        generate [damaged area_$name report.json $text]
    } -result {1 0}
}

test old-mim-unit "a MIM cross-check without the fit gives no page" -body {
    set folder [file join $scratch xcheck_old_mim]
    file copy -force [file join $fixtures xcheck] $folder
    set file [open [file join $folder mim_unit.txt] w]
    puts $file "mim-unit c1: 4 x 4 um unit by hand 24.640 fF (1.5 fF/um2, 40 aF/um), C1 from signoff 28.294 fF, 14.8 % of wiring"
    puts $file "mim-unit: 1 passed, 0 failed"
    close $file
    generate [file join $fixtures good] $folder
} -result {1 0}

test missing-run "no run, no page" -body {
    generate [file join $scratch absent]
} -result {1 0}

test garbled-report "a report that is not JSON fails" -body {
    generate [damaged report report.json "verdict: OPEN"]
} -result {1 0}

test garbled-values "a value that is not a number fails" -body {
    generate [damaged values spec/values.csv "row,where,value,unit,netlist\ninv_vm_nominal,tt vfbb=0.0,high,V,layout\n"]
} -result {1 0}

test missing-row "a run without every row fails" -body {
    generate [damaged rows spec/values.csv "row,where,value,unit,netlist\ninv_vm_nominal,tt vfbb=0.0,0.6,V,layout\n"]
} -result {1 0}

test failed-xcheck "a failed cross-check gives no page" -body {
    set folder [file join $scratch xcheck_failed]
    file copy -force [file join $fixtures xcheck] $folder
    set text "inv-delay tphl: 1 ps here, 2 ps from signoff\ninv-delay tplh: 1 ps here, 2 ps from signoff\ninv-delay: 0 passed, 1 failed\n"
    set file [open [file join $folder inv_delay.txt] w]
    puts -nonewline $file $text
    close $file
    generate [file join $fixtures good] $folder
} -result {1 0}

test missing-xcheck "a missing cross-check gives no page" -body {
    set folder [file join $scratch xcheck_missing]
    file copy -force [file join $fixtures xcheck] $folder
    file delete [file join $folder mim_unit.txt]
    generate [file join $fixtures good] $folder
} -result {1 0}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "datasheet: $passed passed, $failed failed"
exit [expr {$failed > 0}]
