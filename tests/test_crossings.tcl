# char/crossings.tcl judging results files written here against a small limits file of two corners,
# and running its points with a stand-in signoff

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests files.tcl]
set scratch [file join $root build test crossings]
set cases [file join $root tests cases crossings]
set limits [file join $cases limits.toml]
set own [file join $cases own.toml]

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

# --- non-finite and foreign numbers, and the fmin window

foreach {name figures text} {
    inf {divides inf duty_pct 50 power_uw 180} {"divides" = "inf"}
    nan {divides 1 duty_pct nan power_uw 180} {"duty_pct" = "nan"}
    huge {divides 1 duty_pct 1e999 power_uw 180} {"duty_pct" = "1e999"}
    hex {divides 0x10 duty_pct 50 power_uw 180} {"divides" = "0x10"}
} {
    test number-$name "a figure of $text fails" -body {
        lassign [judge [results number-$name [list {divide_nominal signoff tt 27 1.2} $figures]]] status output
        list $status [string match "*crossings: FAIL, *cannot read $text*" $output]
    } -result {1 1}
}

test number-minus-inf "an fmin of -inf fails" -body {
    lassign [judge [results minus-inf {{fmin_nominal hrhc tt 27 1.2} {fmin_mhz -inf}}]] status output
    list $status [string match {*crossings: FAIL, *cannot read "fmin_mhz" = "-inf"*} $output]
} -result {1 1}

test number-hex-temperature "a temperature in hexadecimal fails" -body {
    lassign [judge [results hex-temperature {} "fmin_nominal\thrhc\ttt\t0x1b\t1.2\tvfbb 0.0 cload 10e-15\tfmin_mhz\t1\n"]] status output
    list $status [regexp {cannot read the temperature or supply} $output]
} -result {1 1}

test fmin-window-above "a window just above its fmin is a miss" -body {
    lassign [judge [results window-above {{fmin_nominal signoff tt 27 1.08} {fmin_mhz 7 window_mhz 7.01}}]] status output
    list $status [regexp {miss fmin_nominal at fmin_nominal signoff tt 27 C 1.08 V: window_mhz 7.01 is not below fmin_mhz 7} $output] \
        [regexp {(?n)0 fmin windows, 0 stretch misses, 1 misses$} $output]
} -result {1 1 1}

test fmin-window-at "a window at its fmin is a miss" -body {
    lassign [judge [results window-at {{fmin_lowpower lrlc ss 27 0.88} {fmin_mhz 12 window_mhz 12}}]] status output
    list $status [regexp {miss fmin_lowpower at fmin_lowpower lrlc ss 27 C 0.88 V: window_mhz 12 is not below fmin_mhz 12} $output]
} -result {1 1}

test fmin-window-below "a window just below its fmin passes" -body {
    lassign [judge [results window-below {{fmin_lowpower lrlc ss 27 0.88} {fmin_mhz 12 window_mhz 11.99}}]] status output
    list $status [regexp {(?n)1 fmin windows, 0 stretch misses, 0 misses$} $output]
} -result {0 1}

test failed-point "a point whose run failed is a miss" -body {
    lassign [judge [results failed {{divide_2ghz lrlc tt 27 0.8} absent} \
        "divide_2ghz\tlrlc\ttt\t27\t0.8\tvfbb 0.4 fin 2.0e9 cload 10e-15\t-\tsignoff sim exited 2\n"]] status output
    list $status [regexp {(?n)^miss divide_2ghz lrlc tt 27 C 0.8 V: signoff sim exited 2$} $output]
} -result {1 1}

test failed-point-table "a point whose run failed counts as a miss of its row in the tables" -body {
    set dest [file join $scratch tables-failed]
    file delete -force $dest
    set path [results tables-failed {{fmin_lowpower lrlc tt 27 0.8} absent} \
        "fmin_lowpower\tlrlc\ttt\t27\t0.8\tvfbb 0.4 cload 10e-15\t-\tsignoff sim exited 1\n"]
    exec tclsh [file join $root char crossings.tcl] tables $path $limits $own $dest
    set rows [read [set file [open [file join $dest crossings.tsv]]]]
    close $file
    regexp -line {^fmin_lowpower\t.*\t1$} $rows
} -result 1

test not-run-table "a point that was not run counts as a miss of its row in the tables" -body {
    set dest [file join $scratch tables-not-run]
    file delete -force $dest
    set path [results tables-not-run {{fmin_lowpower lrlc tt 27 0.8} absent}]
    exec tclsh [file join $root char crossings.tcl] tables $path $limits $own $dest
    set rows [read [set file [open [file join $dest crossings.tsv]]]]
    close $file
    regexp -line {^fmin_lowpower\t.*\t1$} $rows
} -result 1

test failed-with-figures "a point that failed and has figures fails" -body {
    lassign [judge [results failed-figures {} \
        "divide_2ghz\tlrlc\ttt\t27\t0.8\tvfbb 0.4 fin 2.0e9 cload 10e-15\t-\tsignoff sim exited 2\n"]] status output
    list $status [regexp {has figures from a run that failed} $output]
} -result {1 1}

# --- make crossings with a stand-in signoff
#
# The tree holds the crossings script, its readers, the small limits files as the project's and
# empty netlists, all untracked. Its commit is of an empty tree at fixed dates, so that its hash
# is known and the tree is clean. The messages give hashes that read as numbers.
set tree [file join $scratch tree]
set commits {
    48e9160 {crossings test tree 11}
    0574222 {crossings test tree 670}
    9267885 {crossings test tree 35}
}

proc make_tree {} {
    global root tree cases
    file delete -force $tree
    foreach path {char/crossings.tcl char/readers.tcl tools/toml.tcl} {
        file mkdir [file dirname [file join $tree $path]]
        file copy [file join $root $path] [file join $tree $path]
    }
    file mkdir [file join $tree signoff]
    file copy [file join $cases limits.toml] [file join $tree signoff hantile.limits.toml]
    file copy [file join $cases own.toml] [file join $tree signoff hantile.toml]
    foreach netlist {signoff hrhc lrlc} {
        spit [file join $tree build crossings netlist tspc_div2_$netlist.spice] ""
    }
    exec git -c init.defaultBranch=main -C $tree init -q
}

proc use_commit {hash} {
    global tree commits
    set who {Hantile maintainers}
    set address maintainers@users.noreply.hantile.example
    set empty [exec git -C $tree write-tree]
    set commit [exec env GIT_AUTHOR_NAME=$who GIT_AUTHOR_EMAIL=$address "GIT_AUTHOR_DATE=@0 +0000" \
        GIT_COMMITTER_NAME=$who GIT_COMMITTER_EMAIL=$address "GIT_COMMITTER_DATE=@0 +0000" \
        git -C $tree commit-tree $empty -m [dict get $commits $hash]]
    exec git -C $tree update-ref HEAD $commit
    if {[exec git -C $tree rev-parse --short HEAD] ne $hash} {
        error "the tree's commit is $commit, not $hash"
    }
}

# make crossings in the tree, with the STANDIN_ variables of settings
proc crossings {name {settings {}}} {
    global tree cases scratch env
    set path $env(PATH)
    set env(PATH) [file join $cases bin]:$path
    foreach {key value} $settings {
        set env(STANDIN_$key) $value
    }
    try {
        set status [catch {exec tclsh [file join $tree char crossings.tcl] run [file join $scratch run $name] 4} output]
    } finally {
        set env(PATH) $path
        array unset env STANDIN_*
    }
    return [list $status $output]
}

make_tree
use_commit 48e9160

test run-good "a run of good points passes and names its commit" -body {
    lassign [crossings good] status output
    list $status [regexp {(?n)^crossings: 154 points, 198 figures judged against their rows, 0 fmin windows, 0 stretch misses, 0 misses$} $output] \
        [regexp {(?n)^run: make crossings at commit 48e9160$} $output] \
        [regexp {(?n)^crossings: 154 of 154, } $output]
} -result {0 1 1 1}

# commit_of, on hashes that expr would read as numbers
foreach hash {0574222 9267885} {
    test commit-$hash "the commit $hash is named as written" -setup {
        use_commit $hash
    } -body {
        lassign [crossings commit-$hash] status output
        set file [open [file join $scratch run commit-$hash results.tsv]]
        set first [gets $file]
        close $file
        list [regexp "(?n)^run: make crossings at commit $hash\$" $output] $first
    } -cleanup {
        use_commit 48e9160
    } -result [list 1 "# run: make crossings at commit $hash"]
}

test commit-dirty "a commit with a staged change is named dirty" -setup {
    spit [file join $tree staged.txt] "staged\n"
    exec git -C $tree add staged.txt
} -body {
    lassign [crossings dirty] status output
    regexp {(?n)^run: make crossings at commit 48e9160-dirty$} $output
} -cleanup {
    exec git -C $tree rm -q --cached staged.txt
    file delete [file join $tree staged.txt]
} -result 1

# exit status of signoff sim
test sim-exit-1 "a run that exits 1 with good figures is a miss" -body {
    lassign [crossings exit-1 {MATCH divide_nominal/hrhc/ss_-40_1.08 EXIT 1}] status output
    list $status [regexp {(?n)^miss divide_nominal hrhc ss -40 C 1.08 V: signoff sim exited 1, and the run's figures miss no row that gates$} $output] \
        [regexp {(?n), 1 misses$} $output]
} -result {1 1 1}

test sim-exit-1-named "a run that exits 1 and names a row missed that its figures meet is a miss" -body {
    lassign [crossings exit-1-named {
        MATCH divide_nominal/hrhc/ss_-40_1.08 EXIT 1
        SAY {{row duty_3ghz, missed: 41.05 % (at least 45, at most 55) at ss_cold}}
    }] status output
    list $status [regexp {(?n)^miss divide_nominal hrhc ss -40 C 1.08 V: signoff sim exited 1, and the run's figures miss no row that gates$} $output]
} -result {1 1}

test sim-exit-1-stretch "a stretch row's miss does not account for exit 1" -body {
    lassign [crossings exit-1-stretch {
        MATCH divide_2ghz/lrlc/ss_-40_0.72 EXIT 1 FIGURES {divides 0}
        SAY {{row lowpower_2ghz, missed: 0 (at least 1) at ss_cold}}
    }] status output
    list $status [regexp {(?n)^miss divide_2ghz lrlc ss -40 C 0.72 V: signoff sim exited 1, and the run's figures miss no row that gates$} $output]
} -result {1 1}

test sim-exit-1-miss "a run that exits 1 for a row that its figures miss is judged on them" -body {
    lassign [crossings exit-1-miss {
        MATCH divide_nominal/hrhc/ss_-40_1.08 EXIT 1 FIGURES {divides 1 duty_pct 44.99 power_uw 180}
        SAY {{row duty_3ghz, missed: 44.99 % (at least 45, at most 55) at ss_cold}}
    }] status output
    list $status [regexp {(?n)^miss duty_3ghz at divide_nominal hrhc ss -40 C 1.08 V: duty_pct 44.99, limit 45 to 55 %$} $output] \
        [regexp {(?n), 1 misses$} $output]
} -result {1 1 1}

test sim-exit-1-unmeasured "a run that exits 1 with a row not measured is a miss, even beside a row its figures miss" -body {
    lassign [crossings exit-1-unmeasured {
        MATCH divide_nominal/hrhc/ss_-40_1.08 EXIT 1 FIGURES {divides 1 duty_pct 44.99 power_uw 180}
        SAY {{row duty_3ghz, missed: 44.99 % (at least 45, at most 55) at ss_cold}
            {row power_3ghz, not measured: 1 of 1 runs gave no value: at ss_cold, ngspice: doAnalyses: TRAN:  Timestep too small}}
    }] status output
    list $status [regexp {(?n)^miss divide_nominal hrhc ss -40 C 1.08 V: signoff sim exited 1, and the row power_3ghz is not measured$} $output]
} -result {1 1}

test sim-exit-2 "a run that exits 2 is a miss" -body {
    lassign [crossings exit-2 {MATCH fmax_nominal/signoff/ss_-40_1.2 EXIT 2}] status output
    list $status [regexp {(?n)^miss fmax_nominal signoff ss -40 C 1.2 V: signoff sim exited 2$} $output]
} -result {1 1}

# each point bound to its own run
test run-other-point "the runs of a case written as that of one point are misses" -body {
    lassign [crossings other-point {MATCH divide_nominal/* AS {tt 27 1.32}}] status output
    list $status [llength [regexp -all -inline -line {^miss divide_nominal .*: the run's folder \S+ is not} $output]] \
        [regexp {(?n)^miss divide_nominal hrhc ss -40 C 1.08 V: the run's folder tt_cload_1e-14_fin_3000000000.0_temp_27.0_vdd_1.32_vfbb_0.0 is not of the corner ss_cold$} $output] \
        [regexp {(?n)^miss divide_nominal lrlc tt 27 C 1.2 V: the run's folder \S+ is not at vdd 1.2$} $output] \
        [regexp {(?n), 33 misses$} $output]
} -result {1 33 1 1 1}

test run-other-folder "a run in the folder of another point is a miss" -body {
    lassign [crossings other-folder {
        MATCH divide_lowpower/signoff/tt_27_0.8
        PLACE tt_cload_1e-14_fin_2000000000.0_temp_27.0_vdd_0.8_vfbb_0.4
    }] status output
    list $status [regexp {(?n)^miss divide_lowpower signoff tt 27 C 0.8 V: the run's folder \S+ is not at fin 0.5e9$} $output]
} -result {1 1}

test run-deck-other "a run whose deck sets another frequency than its folder states is a miss" -body {
    lassign [crossings deck-other {
        MATCH divide_lowpower/signoff/tt_27_0.8
        DECK {fin=500000000.0 fin=2000000000.0}
    }] status output
    list $status [regexp {(?n)^miss divide_lowpower signoff tt 27 C 0.8 V: \S+/run.sp sets fin to 2000000000.0, not 0.5e9$} $output]
} -result {1 1}

test run-deck-bench-value "a bench's own value in SPICE notation ahead of the run's is passed over" -body {
    lassign [crossings deck-bench-value {
        MATCH divide_lowpower/signoff/tt_27_0.8
        DECK {".temp " ".param vdd=1.2 fin=3e9 cload=10f\n.temp "}
    }] status output
    list [regexp {(?n)^miss divide_lowpower signoff tt 27 C 0.8 V} $output] [regexp {cannot read} $output]
} -result {0 0}

test run-deck-last-unreadable "a run whose last value of a condition cannot be read is a miss" -body {
    lassign [crossings deck-last-unreadable {
        MATCH divide_lowpower/signoff/tt_27_0.8
        DECK {cload=1e-14 cload=10f}
    }] status output
    list $status [regexp {(?n)^miss divide_lowpower signoff tt 27 C 0.8 V: \S+/run.sp: cannot read the cload of ".param cload=10f"$} $output]
} -result {1 1}

test run-deck-supply "a run whose deck sets another supply is a miss" -body {
    lassign [crossings deck-supply {
        MATCH divide_lowpower/signoff/tt_27_0.8
        DECK {vdd=0.8 vdd=0.72}
    }] status output
    list $status [regexp {(?n)^miss divide_lowpower signoff tt 27 C 0.8 V: \S+/run.sp sets vdd to 0.72, not 0.8$} $output]
} -result {1 1}

test run-deck-altered "a run whose deck alters a condition in its control section is a miss" -body {
    lassign [crossings deck-altered {
        MATCH divide_lowpower/signoff/tt_27_0.8
        DECK {.end ".control\nalterparam fin = 2e9\n.endc\n.end"}
    }] status output
    list $status [regexp {(?n)^miss divide_lowpower signoff tt 27 C 0.8 V: \S+/run.sp alters fin in its control section$} $output]
} -result {1 1}

test run-deck-unset "a run whose deck does not set a condition is a miss" -body {
    lassign [crossings deck-unset {
        MATCH divide_lowpower/signoff/tt_27_0.8
        DECK {.param\ cload=1e-14 {}}
    }] status output
    list $status [regexp {(?n)^miss divide_lowpower signoff tt 27 C 0.8 V: \S+/run.sp sets no cload$} $output]
} -result {1 1}

test run-no-deck "a run without its deck is a miss" -body {
    lassign [crossings no-deck {
        MATCH divide_lowpower/signoff/tt_27_0.8
        NODECK 1
    }] status output
    list $status [regexp {(?n)^miss divide_lowpower signoff tt 27 C 0.8 V: \S+/run.sp is missing$} $output]
} -result {1 1}

test run-folder-extra "a run folder that states a condition more is a miss" -body {
    lassign [crossings folder-extra {
        MATCH edge_nominal/signoff/tt_27_1.2
        PLACE tt_cload_1e-14_fin_10000000.0_seed_1_temp_27.0_vdd_1.2_vfbb_0.0
    }] status output
    list $status [regexp {(?n)^miss edge_nominal signoff tt 27 C 1.2 V: the run's folder \S+ does not state exactly cload fin temp vdd vfbb$} $output]
} -result {1 1}

test run-no-log "a run without its log is a miss" -body {
    lassign [crossings no-log {MATCH fmax_lowpower/signoff/tt_27_0.8 PLACE deeper/tt}] status output
    list $status [regexp {(?n)^miss fmax_lowpower signoff tt 27 C 0.8 V: 0 run logs, not one$} $output]
} -result {1 1}

test run-other-bench "a run of another bench is a miss" -body {
    lassign [crossings other-bench {MATCH fmin_nominal/hrhc/ss_27_1.2 BENCH divide}] status output
    list $status [regexp {(?n)^miss fmin_nominal hrhc ss 27 C 1.2 V: the run is of the bench divide, not fmin$} $output]
} -result {1 1}

test run-twice "two runs of one point are a miss" -body {
    lassign [crossings twice {MATCH mode/signoff/tt_27_1.2 TWICE 1}] status output
    list $status [regexp {(?n)^miss mode signoff tt 27 C 1.2 V: 2 run logs, not one$} $output]
} -result {1 1}

foreach {name what map text} {
    process "a log of another process" {{run at ss} {run at tt}} {is of the circuit "\* run at tt, 1.08 v, -40 c"}
    supply "a log of another supply" {{1.08 v} {1.2 v}} {is of the circuit "\* run at ss, 1.2 v, -40 c"}
    temperature "a log of another temperature" {{TEMP = -40.000000} {TEMP = 27.000000}}
        {holds an analysis at 27.000000 C, not at -40 C}
    reset "a log that re-loads another circuit"
        {{Doing analysis} "Reset re-loads circuit * run at ss, 1.32 v, -40 c\n\nDoing analysis"}
        {is of the circuit "\* run at ss, 1.32 v, -40 c"}
    no-circuit "a log without its Circuit line" {{Circuit:} {Title:}} {names no circuit or holds no analysis}
} {
    test run-log-$name "$what is a miss" -body {
        lassign [crossings log-$name [list MATCH divide_nominal/lrlc/ss_-40_1.08 LOG $map]] status output
        list $status [regexp "(?n)^miss divide_nominal lrlc ss -40 C 1.08 V: \\S+/run.log $text" $output] \
            [regexp {(?n), 1 misses$} $output]
    } -result {1 1 1}
}

test run-log-inf "a log that prints inf is a miss" -body {
    lassign [crossings log-inf {MATCH divide_lowpower/hrhc/tt_-40_0.88 FIGURES {divides inf}}] status output
    list $status [regexp {(?n)^miss divide_lowpower hrhc tt -40 C 0.88 V: \S+/run.log: cannot read "divides = inf"$} $output]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "crossings-tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
