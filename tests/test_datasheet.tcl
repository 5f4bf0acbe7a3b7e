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

test good "a good run gives a page" -body {
    generate [file join $fixtures good]
} -result {0 1}

test good-rows "the page holds every corner of a row" -body {
    generate [file join $fixtures good]
    set file [open [file join $scratch out.md]]
    set text [read $file]
    close $file
    regexp -line {^\| prim_tspc2_1x CLK rising to OUT falling, 10 fF \| ps( \| [0-9.]+){7} \|$} $text
} -result 1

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
