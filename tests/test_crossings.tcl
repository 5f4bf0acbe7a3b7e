# char/crossings.tcl judging results files written here, against a small limits file of two corners

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build test crossings]
set cases [file join $root tests cases crossings]
set limits [file join $cases limits.toml]
set own [file join $cases own.toml]

proc spit {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# every point of the study on the two corners of limits.toml, with good figures
proc good_points {} {
    set points {}
    set grid {
        divide_nominal {{vfbb 0.0 fin 3.0e9 cload 10e-15} {1.08 1.2 1.32} {-40 27} {divides 1 duty_pct 50 power_uw 180}}
        divide_lowpower {{vfbb 0.4 fin 0.5e9 cload 10e-15} {0.72 0.8 0.88} {-40 27} {divides 1}}
        divide_2ghz {{vfbb 0.4 fin 2.0e9 cload 10e-15} {0.72 0.8 0.88} {-40 27} {divides 1}}
        fmin_nominal {{vfbb 0.0 cload 10e-15} {1.08 1.2 1.32} {27} {fmin_mhz 1}}
        fmin_lowpower {{vfbb 0.4 cload 10e-15} {0.72 0.8 0.88} {27} {fmin_mhz 3}}
    }
    dict for {name case} $grid {
        lassign $case conditions supplies temps figures
        foreach netlist {signoff hrhc lrlc} {
            foreach process {tt ss} {
                foreach temp $temps {
                    foreach vdd $supplies {
                        dict set points [list $name $netlist $process $temp $vdd] [list $conditions $figures]
                    }
                }
            }
        }
    }
    set named {
        fmax_nominal {{vfbb 0.0 cload 10e-15 flo 1e9 fhi 12e9} 1.2 {fmax_ghz 4.4}}
        fmax_lowpower {{vfbb 0.4 cload 10e-15 flo 0.2e9 fhi 6e9} 0.8 {fmax_ghz 1.9}}
        mode {{vfbb 0.0 cload 10e-15} 1.2 {divides 1}}
        edge_nominal {{fin 10e6 cload 1e-14 vfbb 0.0} 1.2 {edge_ns 25}}
        edge_lowpower {{fin 10e6 cload 1e-14 vfbb 0.4} 0.8 {edge_lower_ns 40}}
    }
    dict for {name case} $named {
        lassign $case conditions vdd figures
        foreach {process temp} {tt 27 ss -40} {
            dict set points [list $name signoff $process $temp $vdd] [list $conditions $figures]
        }
    }
    return $points
}

# A results file of the good points. Each override is {key figures}, key the point's five
# fields, and figures replacing that point's, "absent" leaving the point out.
proc results {name {overrides {}} {extra {}}} {
    global scratch
    set points [good_points]
    foreach {key figures} $overrides {
        if {![dict exists $points $key]} {
            error "no point $key"
        }
        if {$figures eq "absent"} {
            dict unset points $key
        } else {
            dict set points $key [list [lindex [dict get $points $key] 0] $figures]
        }
    }
    set text "# run: make crossings at commit 0000000\n# case\tnetlist\tprocess\ttemp\tvdd\tconditions\tfigure\tvalue\n"
    dict for {key point} $points {
        lassign $point conditions figures
        foreach {figure value} $figures {
            append text [join [concat $key [list $conditions $figure $value]] \t] \n
        }
    }
    append text $extra
    set path [file join $scratch $name.tsv]
    spit $path $text
    return $path
}

proc judge {path {limitsPath {}}} {
    global root limits own
    if {$limitsPath eq ""} {
        set limitsPath $limits
    }
    set status [catch {exec tclsh [file join $root char crossings.tcl] judge $path $limitsPath $own} output]
    return [list $status $output]
}

test good "every point gives its figures" -body {
    lassign [judge [results good]] status output
    list $status [regexp {(?n)crossings: 154 points, 198 figures judged against their rows, 0 fmin windows, 0 stretch misses, 0 misses$} $output] \
        [regexp {measured edge_lowpower signoff ss -40 C 0.8 V: edge_lower_ns 40, the top of the search, a lower bound} $output] \
        [regexp {measured fmax_nominal signoff tt 27 C 1.2 V: fmax_ghz 4.4} $output]
} -result {0 1 1 1}

test duty-on-limits "duty at either end of its range passes" -body {
    lindex [judge [results duty-on {
        {divide_nominal hrhc ss -40 1.08} {divides 1 duty_pct 45 power_uw 180}
        {divide_nominal lrlc tt 27 1.32} {divides 1 duty_pct 55 power_uw 180}
    }]] 0
} -result 0

test duty-past-high "duty just above its range is a miss" -body {
    lassign [judge [results duty-high {{divide_nominal hrhc ss -40 1.08} {divides 1 duty_pct 55.01 power_uw 180}}]] status output
    list $status [regexp {miss duty_3ghz at divide_nominal hrhc ss -40 C 1.08 V: duty_pct 55.01, limit 45 to 55 %} $output] \
        [regexp {(?n), 1 misses$} $output]
} -result {1 1 1}

test duty-past-low "duty just below its range is a miss" -body {
    lassign [judge [results duty-low {{divide_nominal signoff tt 27 1.2} {divides 1 duty_pct 44.99 power_uw 180}}]] status output
    list $status [regexp {miss duty_3ghz at divide_nominal signoff tt 27 C 1.2 V: duty_pct 44.99} $output]
} -result {1 1}

test fmin-on-limit "fmin at its limit passes" -body {
    lindex [judge [results fmin-on {{fmin_lowpower lrlc ss 27 0.72} {fmin_mhz 20}}]] 0
} -result 0

test fmin-past-limit "fmin just above its limit is a miss" -body {
    lassign [judge [results fmin-past {{fmin_lowpower lrlc ss 27 0.72} {fmin_mhz 20.01}}]] status output
    list $status [regexp {miss fmin_lowpower at fmin_lowpower lrlc ss 27 C 0.72 V: fmin_mhz 20.01, limit at most 20 MHz} $output]
} -result {1 1}

test fmin-window "a window below fmin is reported, and the row judged on fmin" -body {
    lassign [judge [results window {{fmin_nominal signoff tt 27 1.08} {fmin_mhz 7 window_mhz 5}}]] status output
    list $status [regexp {window fmin_nominal at fmin_nominal signoff tt 27 C 1.08 V: fails at 5 MHz, above the bisection's boundary, and divides from fmin 7 MHz up} $output] \
        [regexp {(?n)1 fmin windows, 0 stretch misses, 0 misses$} $output]
} -result {0 1 1}

test fmin-window-past "a window that puts fmin past its limit is a miss" -body {
    lassign [judge [results window-past {{fmin_lowpower hrhc ss 27 0.8} {fmin_mhz 30 window_mhz 20}}]] status output
    list $status [regexp {miss fmin_lowpower at fmin_lowpower hrhc ss 27 C 0.8 V: fmin_mhz 30} $output]
} -result {1 1}

test power-past-limit "power just above its limit at the typical process is a miss" -body {
    lassign [judge [results power {{divide_nominal signoff tt -40 1.32} {divides 1 duty_pct 50 power_uw 250.01}}]] status output
    list $status [regexp {miss power_3ghz at divide_nominal signoff tt -40 C 1.32 V: power_uw 250.01} $output]
} -result {1 1}

test power-other-process "power is judged only at the processes of its row's corners" -body {
    lassign [judge [results power-ss {{divide_nominal signoff ss -40 1.32} {divides 1 duty_pct 50 power_uw 400}}]] status output
    list $status [regexp {power_3ghz at divide_nominal signoff ss} $output]
} -result {0 0}

test no-divide "a point that does not divide is a miss" -body {
    lassign [judge [results no-divide {{divide_lowpower hrhc ss -40 0.72} {divides 0}}]] status output
    list $status [regexp {miss lowpower_500mhz at divide_lowpower hrhc ss -40 C 0.72 V: divides 0, limit at least 1} $output]
} -result {1 1}

test stretch "a stretch row's miss is printed and fails nothing" -body {
    lassign [judge [results stretch {{divide_2ghz signoff ss -40 0.72} {divides 0}}]] status output
    list $status [regexp {stretch miss lowpower_2ghz at divide_2ghz signoff ss -40 C 0.72 V} $output] \
        [regexp {(?n)1 stretch misses, 0 misses$} $output]
} -result {0 1 1}

# the worst point follows the value, whichever point holds it
test worst-first "the smaller margin is the worst, held by the first point" -body {
    lassign [judge [results worst-first {
        {divide_nominal signoff tt -40 1.08} {divides 1 duty_pct 53.5 power_uw 180}
        {divide_nominal lrlc ss 27 1.32} {divides 1 duty_pct 46.8 power_uw 180}
    }]] status output
    regexp {worst duty_3ghz: 53.5 % at divide_nominal signoff tt -40 C 1.08 V, margin 1.5 %} $output
} -result 1

test worst-second "the smaller margin is the worst, held by the second point" -body {
    lassign [judge [results worst-second {
        {divide_nominal signoff tt -40 1.08} {divides 1 duty_pct 46.8 power_uw 180}
        {divide_nominal lrlc ss 27 1.32} {divides 1 duty_pct 53.5 power_uw 180}
    }]] status output
    regexp {worst duty_3ghz: 53.5 % at divide_nominal lrlc ss 27 C 1.32 V, margin 1.5 %} $output
} -result 1

test worst-fmin "the highest fmin is the worst, in either order" -body {
    set first [lindex [judge [results fmin-first {
        {fmin_lowpower signoff tt 27 0.72} {fmin_mhz 12}
        {fmin_lowpower hrhc ss 27 0.88} {fmin_mhz 7}
    }]] 1]
    set second [lindex [judge [results fmin-second {
        {fmin_lowpower signoff tt 27 0.72} {fmin_mhz 7}
        {fmin_lowpower hrhc ss 27 0.88} {fmin_mhz 12}
    }]] 1]
    list [regexp {worst fmin_lowpower: 12 MHz at fmin_lowpower signoff tt 27 C 0.72 V, margin 8 MHz} $first] \
        [regexp {worst fmin_lowpower: 12 MHz at fmin_lowpower hrhc ss 27 C 0.88 V} $second]
} -result {1 1}

test not-run "a point without a line is a miss" -body {
    lassign [judge [results not-run {{fmin_nominal lrlc ss 27 1.32} absent}]] status output
    list $status [regexp {miss fmin_nominal lrlc ss 27 C 1.32 V: not run} $output]
} -result {1 1}

test no-figure "a run that printed none of its row's figure is a miss" -body {
    lassign [judge [results no-figure {{divide_nominal hrhc tt 27 1.2} {divides 1 power_uw 180}}]] status output
    list $status [regexp {miss duty_3ghz at divide_nominal hrhc tt 27 C 1.2 V: no duty_pct figure} $output]
} -result {1 1}

test no-edge "an edge run without its figure is a miss" -body {
    lassign [judge [results no-edge {{edge_nominal signoff tt 27 1.2} {divides 1}}]] status output
    list $status [regexp {miss edge_nominal signoff tt 27 C 1.2 V: no edge_ns or edge_lower_ns figure} $output]
} -result {1 1}

test edge-both "an edge run that prints both its limit and a lower bound is a miss" -body {
    lassign [judge [results edge-both {{edge_lowpower signoff tt 27 0.8} {edge_ns 30 edge_lower_ns 40}}]] status output
    list $status [regexp {miss edge_lowpower signoff tt 27 C 0.8 V: both edge_ns and edge_lower_ns, not one figure} $output]
} -result {1 1}

test other-conditions "a point run at other conditions is a miss" -body {
    set path [results conditions {}]
    set text [string map [list "vfbb 0.4 fin 0.5e9 cload 10e-15" "vfbb 0.4 fin 0.4e9 cload 10e-15"] [read [set file [open $path]]]]
    close $file
    spit $path $text
    lassign [judge $path] status output
    list $status [regexp {miss divide_lowpower signoff tt -40 C 0.72 V: run at vfbb 0.4 fin 0.4e9} $output]
} -result {1 1}

test stranger "a point that is not in the study fails" -body {
    lassign [judge [results stranger {} "divide_nominal\tsignoff\tfs\t27\t1.2\tvfbb 0.0\tdivides\t1\n"]] status output
    list $status [regexp {crossings: FAIL, .* holds divide_nominal signoff fs 27 C 1.2 V, which is no point} $output]
} -result {1 1}

test missing-file "a missing results file fails" -body {
    lassign [judge [file join $scratch none.tsv]] status output
    list $status [regexp {crossings: FAIL, cannot read} $output]
} -result {1 1}

test garbled-line "a line of seven fields fails" -body {
    lassign [judge [results seven {} "divide_nominal\tsignoff\ttt\t27\t1.2\tdivides\t1\n"]] status output
    list $status [regexp {not eight tab-separated fields} $output]
} -result {1 1}

test garbled-value "a value that is no number fails" -body {
    lassign [judge [results word {{fmin_nominal hrhc tt 27 1.2} {fmin_mhz seven}}]] status output
    list $status [regexp {cannot read "fmin_mhz" = "seven"} $output]
} -result {1 1}

test twice "a figure given twice for one point fails" -body {
    lassign [judge [results twice {} "fmin_nominal\thrhc\ttt\t27\t1.2\tvfbb 0.0 cload 10e-15\tfmin_mhz\t1\n"]] status output
    list $status [regexp {has fmin_mhz twice} $output]
} -result {1 1}

test no-row "a limits file without a judged row fails" -body {
    set text [read [set file [open $limits]]]
    close $file
    regsub {\[\[spec\]\]\nname = "duty_3ghz"[^\[]*} $text {} text
    spit [file join $scratch no-row.toml] $text
    lassign [judge [results no-row] [file join $scratch no-row.toml]] status output
    list $status [regexp {the limits file has no row duty_3ghz} $output]
} -result {1 1}

test rows-differ "rows of one case with other conditions fail" -body {
    set text [read [set file [open $limits]]]
    close $file
    set text [string map [list "corners = \[\"tt\"\]\nat = \{vfbb = 0.0, fin = 3.0e9" \
        "corners = \[\"tt\"\]\nat = \{vfbb = 0.0, fin = 2.0e9"] $text]
    spit [file join $scratch differ.toml] $text
    lassign [judge [results differ] [file join $scratch differ.toml]] status output
    list $status [regexp {rows nominal_3ghz and power_3ghz of divide_nominal differ in their conditions} $output]
} -result {1 1}

test garbled-limits "a limits file that is no TOML fails" -body {
    spit [file join $scratch garbled.toml] "\[\[corner\]\nname = \n"
    lassign [judge [results garbled-limits] [file join $scratch garbled.toml]] status output
    list $status [regexp {crossings: FAIL, cannot read} $output]
} -result {1 1}

test no-run-line "a results file that does not name its run fails" -body {
    set path [results no-run-line]
    set text [read [set file [open $path]]]
    close $file
    spit $path [string map [list "# run: make crossings at commit 0000000\n" ""] $text]
    lassign [judge $path] status output
    list $status [regexp {does not name its run} $output]
} -result {1 1}

test tables "the tables name the run and hold each row's worst point" -body {
    set dest [file join $scratch tables]
    file delete -force $dest
    set path [results tables {
        {divide_nominal hrhc ss -40 1.08} {divides 1 duty_pct 54.2 power_uw 180}
        {edge_nominal signoff ss -40 1.2} {edge_lower_ns 40}
        {fmin_lowpower lrlc tt 27 0.8} {fmin_mhz 10 window_mhz 7}
    }]
    exec tclsh [file join $root char crossings.tcl] tables $path $limits $own $dest
    set rows [read [set file [open [file join $dest crossings.tsv]]]]
    close $file
    set edges [read [set file [open [file join $dest edge_limit.tsv]]]]
    close $file
    set named [read [set file [open [file join $dest corners.tsv]]]]
    close $file
    set windows [read [set file [open [file join $dest windows.tsv]]]]
    close $file
    list [regexp {^# from make crossings at commit 0000000\n} $rows] \
        [regexp "duty_3ghz\t45 to 55 %\t54.2\tdivide_nominal hrhc ss -40 C 1.08 V\t0.8\t0" $rows] \
        [regexp "ss\t-40\tnominal\t40\t1" $edges] [regexp "tt\t27\tlowpower\t40\t1" $edges] \
        [regexp "fmax_lowpower\tss\t-40\t0.8\t1.9" $named] \
        [regexp "^# from make crossings at commit 0000000\nrow\tpoint\twindow_mhz\tfmin_mhz\nfmin_lowpower\tfmin_lowpower lrlc tt 27 C 0.8 V\t7\t10\n$" $windows]
} -result {1 1 1 1 1 1}

test usage "a run without its count of jobs fails" -body {
    list [catch {exec tclsh [file join $root char crossings.tcl] run [file join $scratch out]} output] \
        [regexp {usage} $output]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "crossings-tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
