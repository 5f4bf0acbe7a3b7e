# The datasheet generator on a good run and on damaged copies of it

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests files.tcl]
set fixtures [file join $root tests fixtures datasheet]
set scratch [file join $root build test datasheet]
file delete -force $scratch
file mkdir $scratch

# The stamp writer's list of the tree's sources and of those off HEAD, taken once. Every run under
# test gets a stamp made of them, and its report.json a list of what it read, because both follow
# each edit of the tree and so cannot be kept with the fixtures.
set head [exec git -C $root rev-parse HEAD]
set older [exec git -C $root rev-parse HEAD~1]
set sources [dict create]
set uncommitted {}
if {[catch {exec tclsh [file join $root char stamp.tcl] start [file join $scratch tree] 2>@1} problem]} {
    puts "stamp.tcl start failed, so every stamped run fails: $problem"
} else {
    foreach line [split [slurp [file join $scratch tree.start]] \n] {
        if {[regexp {^input (\S+) (\S+)$} $line - sum file]} {
            dict set sources $file $sum
        } elseif {[regexp {^changed (\S+)$} $line - file]} {
            lappend uncommitted $file
        }
    }
}

# how the pages name a run of HEAD made in this tree
set off_head [expr {[llength $uncommitted] ? " with uncommitted changes" : ""}]

# The sources where the tree differs from the older commit, which a stamp of that commit must
# list as changed, taken by the stamp writer's own procedure.
if {[catch {exec tclsh << "source [list [file join $root char readers.tcl]]; puts \[uncommitted [list $root] $older\]"} older_changed]} {
    puts "cannot list the sources off $older, so the runs stamped with it fail: $older_changed"
    set older_changed {}
}
set listed {benches/divide.sp cells/tspc_div2/tspc_div2.spice tests/faults/open_body_tie.patch}

# report.json with an inputs list of the listed sources and one built file, as signoff writes it
proc listing {signoff {inputs {}}} {
    global sources listed
    set path [file join $signoff report.json]
    if {![file isfile $path]} {
        return
    }
    if {$inputs eq ""} {
        foreach file $listed {
            dict set inputs $file [dict get $sources $file]
        }
        dict set inputs build/gds/tspc_div2.gds [string repeat 0 64]
    }
    set entries [lmap {file sum} $inputs {string cat "\"$file\": \"$sum\""}]
    set text [slurp $path]
    if {[regsub {^\s*\{} $text "\{\"inputs\": \{[join $entries {, }]\}, " text]} {
        spit $path $text
    }
}

# A stamp beside the run, of HEAD and the tree's sources unless told otherwise. A stamp of HEAD
# lists the sources off HEAD after any that it is told, as stamp.tcl would.
proc stamp {signoff args} {
    global head sources uncommitted
    set options [dict merge [dict create commit $head changed {} inputs $sources] $args]
    set changed [dict get $options changed]
    if {[dict get $options commit] eq $head} {
        foreach file $uncommitted {
            if {$file ni $changed} {
                lappend changed $file
            }
        }
    }
    set report [file join $signoff report.json]
    set text "commit [dict get $options commit]\n"
    append text "report [expr {[file isfile $report] ? [sha256 $report] : [string repeat 0 64]}]\n"
    foreach file $changed {
        append text "changed $file\n"
    }
    dict for {file sum} [dict get $options inputs] {
        append text "input $sum $file\n"
    }
    spit [string trimright $signoff /].stamp $text
}

# A run as make leaves it: a fixture is copied under scratch first, and a run that the test
# stamped itself is left as it is.
set stamping 1
set runs 0
proc ready {signoff} {
    global scratch stamping runs
    if {!$stamping || ![file isdirectory $signoff]} {
        return $signoff
    }
    if {![string match $scratch/* $signoff]} {
        set copy [file join $scratch run_[incr runs]]
        file copy $signoff $copy
        set signoff $copy
    }
    listing $signoff
    stamp $signoff
    return $signoff
}

# a script run on runs that it stamps itself
proc as_is {script} {
    global stamping
    set stamping 0
    try {
        uplevel 1 $script
    } finally {
        set stamping 1
    }
}

proc generate {signoff {xcheck {}}} {
    global root fixtures scratch
    if {$xcheck eq {}} {
        set xcheck [file join $fixtures xcheck]
    }
    set output [file join $scratch out.md]
    file delete $output
    set failed [catch {exec tclsh [file join $root char datasheet.tcl] [ready $signoff] $output $xcheck 2>@1} message]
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

test box-row "a row on a bounding box, without a corner, is read" -body {
    generate [edited box {^(swn_ca,tt,.*)$} "\\1\narea,the bounding box of tspc_div2,164.2113,um2,layout"]
} -result {0 1}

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

# tspc_div2 page: a good run, its cross-checks and the configuration's rows of the cell
set divider [file join $fixtures divider]
set divider_xcheck [file join $fixtures divider_xcheck]
set divider_config [file join $root tests cases datasheet tspc_div2.toml]
set edge_tt [file join spec edge tt_cload_1e-14_fall_2e-08_rise_2e-08_vfbb_0.0]
set edge_slowfall_cold [file join spec edge ss_cold_cload_1e-14_fall_2e-08_rise_2.4e-11_vdd_0.8_vfbb_0.4]
set mode_tt [file join spec mode tt_cload_1e-14_vfbb_0.0]

# The study's tables of tests/cases/datasheet/data in a folder of their own, with a file that
# starts as a PNG for each plot beside it, and a regsub on each line of one table
set plots {edge_limit fmax_vdd fmax_bias power_fin duty_load body_current}
proc study_data {name {file {}} {pattern {}} {replacement {}}} {
    global root scratch plots
    set folder [file join $scratch study_$name]
    file delete -force $folder
    file mkdir $folder
    set data [copied [file join $root tests cases datasheet data] study_$name/data $file $pattern $replacement]
    foreach plot $plots {
        set handle [open [file join $folder tspc_div2_$plot.png] wb]
        puts -nonewline $handle "\x89PNG\r\n\x1a\n"
        close $handle
    }
    return $data
}

# {failed written message} of the tspc_div2 page
proc divide {{signoff {}} {xcheck {}} {config {}} {picture {}} {output {}} {data {}}} {
    global root scratch divider divider_xcheck divider_config
    foreach {name default} [list signoff $divider xcheck $divider_xcheck config $divider_config output [file join $scratch out.md] \
            picture [file join $root doc datasheet tspc_div2_layout.png]] {
        if {[set $name] eq ""} {
            set $name $default
        }
    }
    if {$data eq ""} {
        set data [study_data good]
    }
    set command [list tclsh [file join $root char datasheet.tcl] [ready $signoff] $output $xcheck tspc_div2 $config $picture $data]
    file delete $output
    set failed [catch {exec {*}$command 2>@1} message]
    return [list $failed [file exists $output] $message]
}

# ok when the page is refused with a message that holds pattern, or else what happened
proc refused {pattern args} {
    lassign [divide {*}$args] failed written message
    if {$failed && !$written && [string match "datasheet: FAIL, *$pattern*" $message]} {
        return ok
    }
    return [list $failed $written $message]
}

# a copy of a fixture folder under the scratch folder, with a regsub on each line of one file
proc copied {from name {file {}} {pattern {}} {replacement {}}} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file copy $from $folder
    if {$file ne ""} {
        set path [file join $folder $file]
        set handle [open $path]
        set text [read $handle]
        close $handle
        if {[regsub -all -line $pattern $text $replacement text] == 0} {
            error "$pattern is not in $file"
        }
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }
    return $folder
}

proc run_with {name file pattern replacement} {
    global divider
    return [copied $divider $name $file $pattern $replacement]
}

proc xcheck_with {name file pattern replacement} {
    global divider_xcheck
    return [copied $divider_xcheck $name $file $pattern $replacement]
}

# a copy of both configuration files, with a regsub on one of them
proc config_with {name file pattern replacement} {
    global root scratch
    set folder [copied [file join $root tests cases datasheet] config_$name $file $pattern $replacement]
    set path [file join $folder tspc_div2.toml]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set text [string map [list tests/cases/datasheet/ $folder/] $text]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc line_of {pattern} {
    global scratch
    set handle [open [file join $scratch out.md]]
    set text [read $handle]
    close $handle
    return [lmap line [split $text \n] {expr {[regexp -- $pattern $line] ? $line : [continue]}}]
}

test div-good "a good run gives the tspc_div2 page" -body {
    lrange [divide] 0 1
} -result {0 1}

test div-lead "the lead names the netlist and the run" -body {
    divide
    list [llength [line_of {simulated on the schematic netlist, because the cell has no layout yet}]] \
        [llength [line_of "from `signoff run signoff/hantile.toml` at commit \[0-9a-f\]+$off_head \\(verdict OPEN\\)"]]
} -result {1 1}

test div-clock "CLK states the edges that every corner divided with in both modes" -body {
    divide
    line_of {^\| CLK \| input \| .*$}
} -result {{| CLK | input | clock, full swing, 50 % duty, edge times from 10 to 90 %. Divides at 20 MHz with a 20 ns rise and fall and with a 20 ns rise or fall alone (the other edge 0.024 ns), at every corner in both modes. The search of `make crossings` at 10 MHz divided with equal edges of 32.5 ns at every named corner in both modes. Every row is measured with a 50 % CLK. At the ss corners the output duty at 3 GHz in nominal mode follows the CLK duty. A CLK a few points from 50 % puts it outside 45 to 55 % (duty_3ghz), and further off the cell stops dividing 3 GHz. |}}

# the study's sections from the tables of make crossings and make characterise
proc study_refused {pattern data} {
    lassign [divide {} {} {} {} {} $data] failed written message
    if {$failed && !$written && [string match "datasheet: FAIL, *$pattern*" $message]} {
        return ok
    }
    return [list $failed $written $message]
}

test study-sections "the page gives the crossings, the sweeps, the paper and what is not measured" -body {
    divide
    list [llength [line_of {^## (Crossings|Characterisation|Against the paper|Not measured)$}]] \
        [llength [line_of {^\| `nominal_3ghz` \| at least 1 \| 0 \| divide_nominal signoff ss -40 C 1.08 V \| -1 \| 3 \|$}]] \
        [llength [line_of {^\| `lowpower_2ghz` \(stretch\) \|}]] \
        [llength [line_of {^The binding rows miss at 3 points, which signoff/pending lists\.$}]] \
        [llength [line_of {charges only 0\.022 fF at that rate}]] \
        [llength [line_of {^!\[(edge_limit|fmax_vdd|fmax_bias|power_fin|duty_load|body_current)\]\(.*\.png\)$}]]
} -result {4 1 1 1 1 6}

test study-named-corners "the rows at the named corners give one line a process and temperature" -body {
    divide
    line_of {^\| (tt, 27|ss, -40) C \|.*$}
} -result {{| tt, 27 C | 4.438 | 1.967 | divides |} {| ss, -40 C | 3.664 | 1.061 | divides |}}

test study-edge-smallest-first "CLK states the smallest edge, listed first" -body {
    divide {} {} {} {} {} [study_data smallest_first edge_limit.tsv {^tt\t27\tnominal\t40\t1$} "tt\t27\tnominal\t30\t0"]
    llength [line_of {equal edges of 30 ns at every named corner}]
} -result 1

test study-edge-smallest-last "CLK states the smallest edge, listed last" -body {
    divide {} {} {} {} {} [study_data smallest_last edge_limit.tsv {^ss\t-40\tlowpower\t40\t1$} "ss\t-40\tlowpower\t30\t0"]
    llength [line_of {equal edges of 30 ns at every named corner}]
} -result 1

test study-edge-lower-bound "a smallest edge that is a lower bound is stated as one" -body {
    divide {} {} {} {} {} [study_data lower edge_limit.tsv {^ss\t-40\tnominal\t32\.5\t0$} "ss\t-40\tnominal\t40\t1"]
    llength [line_of {equal edges of at least 40 ns at every named corner}]
} -result 1

test study-worst-corner "the worst corner of a binding row is the one with the least room" -body {
    divide
    lindex [line_of {^\| `duty_3ghz` \|.*$}] 0
} -result {| `duty_3ghz` | 45 to 55 | ss_cold | 51.72 % | 3.282 % |}

test study-worst-first "the worst corner, at the first corner" -body {
    divide [run_with worst_first spec/values.csv {^(fmin_lowpower,tt [^,]*),1\.0,} {\1,19.5,}]
    line_of {^\| `fmin_lowpower` \|.*$}
} -result {{| `fmin_lowpower` | at most 20 | tt | 19.5 MHz | 0.5 MHz |}}

test study-worst-last "the worst corner, at the last corner" -body {
    divide [run_with worst_last spec/values.csv {^(fmin_lowpower,fs [^,]*),1\.0,} {\1,19.5,}]
    line_of {^\| `fmin_lowpower` \|.*$}
} -result {{| `fmin_lowpower` | at most 20 | fs | 19.5 MHz | 0.5 MHz |}}

test study-no-table "a missing table gives no page" -body {
    set data [study_data no_table]
    file delete [file join $data crossings.tsv]
    study_refused {cannot read} $data
} -result ok

test study-no-run "a table that does not name its run gives no page" -body {
    study_refused {does not begin by naming its run} [study_data no_run fmax_vdd.tsv {^# from .*\n} {}]
} -result ok

test study-garbled "a row with a field missing gives no page" -body {
    study_refused {cannot read "nominal} [study_data garbled power_fin.tsv {^nominal\t1.00\t.*$} "nominal\t1.00"]
} -result ok

test study-empty-field "a row with an empty field gives no page" -body {
    study_refused {cannot read} [study_data empty_field duty_load.tsv {^tt\t1\t2$} "tt\t\t2"]
} -result ok

test study-no-rows "a table with a header and no row gives no page" -body {
    study_refused {holds no row} [study_data no_rows body_current.tsv {^(tt|ss_cold)\t.*\n} {}]
} -result ok

test study-other-run "an edge table from another run than the crossings table gives no page" -body {
    study_refused {comes from make crossings at commit 1111111} [study_data other_run edge_limit.tsv {^# from .*$} {# from make crossings at commit 1111111}]
} -result ok

test study-unknown-row "a crossings row that is no row of the cell gives no page" -body {
    study_refused {gives no_such_row, which is no row of tspc_div2} [study_data unknown_row crossings.tsv {^duty_3ghz\t} "no_such_row\t"]
} -result ok

test study-no-column "a crossings table without its misses column gives no page" -body {
    study_refused {has no column misses} [study_data no_column crossings.tsv {\tmisses$} "\tfaults"]
} -result ok

test study-garbled-edge "an edge that is no number gives no page" -body {
    study_refused {cannot read "ss -40 nominal many 0"} [study_data edge_word edge_limit.tsv {^ss\t-40\tnominal\t32\.5\t0$} "ss\t-40\tnominal\tmany\t0"]
} -result ok

test study-lowpower-power "the paper's table gives the low-power power at the highest input that divides" -body {
    divide
    line_of {^\| tspc_div2, low-power mode \|.*$}
} -result {{| tspc_div2, low-power mode | 2.737 | 0.8 | 41.8 uW at 1.50 GHz |}}

test study-lowpower-power-first "the highest input that divides, listed first" -body {
    divide {} {} {} {} {} [study_data power_first power_fin.tsv {^lowpower\t1.00\t(.*)\t28.9$} "lowpower\t1.70\t\\1\t47"]
    line_of {^\| tspc_div2, low-power mode \|.*$}
} -result {{| tspc_div2, low-power mode | 2.737 | 0.8 | 47 uW at 1.70 GHz |}}

test study-lowpower-none "a power sweep in which the low-power mode never divides gives no page" -body {
    study_refused {has no low-power point that divides} [study_data power_none power_fin.tsv {^(lowpower\t[0-9.]+\t[0-9.]+\t[0-9.]+\t[0-9.]+)\t1\t} "\\1\t0\t"]
} -result ok

test study-windows "the fmin windows of the crossings are listed" -body {
    divide
    line_of {^\| fmin_lowpower \| fmin_lowpower signoff sf 125 C 0\.8 V \|.*$}
} -result {{| fmin_lowpower | fmin_lowpower signoff sf 125 C 0.8 V | 7 | 10 |}}

test study-no-windows "a windows table with no row says that no window was found" -body {
    divide {} {} {} {} {} [study_data no_windows windows.tsv {^fmin_lowpower\t.*\n} {}]
    llength [line_of {^The fmin bench's list found no window above the boundary at any point\.$}]
} -result 1

test study-garbled-window "a window that is no number gives no page" -body {
    study_refused {cannot read "fmin_lowpower} [study_data window_word windows.tsv {\t7\t10$} "\tseven\t10"]
} -result ok

test study-windows-other-run "a windows table from another run gives no page" -body {
    study_refused {comes from make crossings at commit 2222222} [study_data windows_run windows.tsv {^# from .*$} {# from make crossings at commit 2222222}]
} -result ok

test study-no-plot "a missing plot gives no page" -body {
    set data [study_data no_plot]
    file delete [file join $data .. tspc_div2_duty_load.png]
    study_refused {cannot read the plot} $data
} -result ok

test study-not-png "a plot that is no PNG gives no page" -body {
    set data [study_data not_png]
    set handle [open [file join $data .. tspc_div2_fmax_bias.png] w]
    puts $handle "plot"
    close $handle
    study_refused {is not a PNG picture} $data
} -result ok

test study-no-mode "a named corner without its mode run gives no page" -body {
    study_refused {has no mode at ss, -40 C} [study_data no_mode corners.tsv {^mode\tss\t.*\n} {}]
} -result ok

test div-clock-no-search "the page states the edge limit of the crossings' search only, the smallest of its corners" -body {
    divide
    list [llength [line_of {up to 20 ns|every edge tested|top of the range}]] [llength [line_of {equal edges of 32.5 ns at every named corner}]]
} -result {0 1}

test div-edge-table "every edge row and corner gives the verdict with the applied rise and fall" -body {
    divide
    list [line_of {^\| edge_triangle_nominal \| divides,.*$}] [line_of {^\| edge_slowfall_lowpower \| divides,.*$}] \
        [llength [line_of {^\| edge_\w+ \|( divides, [0-9.]+ / [0-9.]+ \|){7}$}]]
} -result {{{| edge_triangle_nominal | divides, 20 / 20 | divides, 20 / 20 | divides, 20 / 20 | divides, 20 / 20 | divides, 20 / 20 | divides, 20 / 20 | divides, 20 / 20 |}} {{| edge_slowfall_lowpower | divides, 0.024 / 20 | divides, 0.024 / 20 | divides, 0.024 / 20 | divides, 0.024 / 20 | divides, 0.024 / 20 | divides, 0.024 / 20 | divides, 0.024 / 20 |}} 6}

test div-tcq "clock-to-Q stands at every corner, with its cross-check" -body {
    divide
    list [line_of {^\| Q rising \(ps\) \|.*$}] [llength [line_of {^`xcheck/tcq\.py` ran the 3 GHz testbench at tt .* Q rose [0-9.]+ ps and fell [0-9.]+ ps .* against 290\.84 ps from signoff in }]]
} -result {{{| Q rising (ps) | 290.8 | 363.4 | 332.5 | 254.7 | 233.3 | 292.2 | 289.9 |}} 1}

test div-nodivide "a divides row with the limit at most 0 is shown with it, and 0 meets it" -body {
    divide
    list [line_of {^\| nodivide_6p49mhz_lowpower \|.*$}] [llength [line_of {The row nodivide_6p49mhz_lowpower has the limit at most 0, because it states a case in which the cell must not divide\.}]] \
        [lindex [line_of {^(Outside the limit|Every value).*$}] 0]
} -result {{{| nodivide_6p49mhz_lowpower | low-power mode at ff and 125 C does not divide 6.49 MHz, below its fmin | at most 0 |  | schematic | not run | not run | not run | 0 | not run | not run | not run |}} 1 {Every value that has a limit meets it.}}

test div-nodivide-divides "the case that must not divide is named when it divides" -body {
    set run [run_with nodivide_divides spec/values.csv {^(nodivide_6p49mhz_lowpower,ff_hot [^,]*),0\.0,} {\1,1.0,}]
    lassign [divide $run] failed written
    list $failed $written [lindex [line_of {^(Outside the limit|Every value).*$}] 0]
} -result {0 1 {Outside the limit: nodivide_6p49mhz_lowpower at ff_hot.}}

test div-mode "the mode runs give their division and peak body currents" -body {
    divide
    line_of {^\| (tt|ss_cold|ff_hot) \| yes .*$}
} -result {{| tt | yes | yes | 0.5022 | 1.114 |} {| ss_cold | yes | yes | 0.4148 | 1.197 |} {| ff_hot | yes | yes | 0.5584 | 1.18 |}}

test div-rows "binding rows give every corner, a Monte Carlo range and the missing area" -body {
    divide
    list [line_of {^\| duty_3ghz \|.*$}] [line_of {^\| duty_3ghz_mc \|.*$}] [line_of {^\| area \|.*$}]
} -result {{{| duty_3ghz | output duty cycle at 3 GHz, nominal mode | 45 to 55 | % | schematic | 50.3 | 50.65 | 51.72 | 49.73 | 50.21 | 50.97 | 49.8 |}} {{| duty_3ghz_mc | output duty cycle at 3 GHz, every mismatch sample | 45 to 55 | % | schematic | 49.16 to 51.54 over 20 samples | not run | not run | not run | not run | not run | not run |}} {{| area | cell area including its guard ring | at most 400 | um2 |  | no layout yet |  |  |  |  |  |  |}}}

test div-stretch "searches run at three corners and say so" -body {
    divide
    list [line_of {^\| fmax_lowpower \| highest.*$}] [line_of {^\| tcq_3ghz \|.*$}] [line_of {^- fmax_nominal.*$}]
} -result {{{| fmax_lowpower | highest dividing input frequency, low-power mode | none | GHz | schematic | 2.737 | not run | 1.514 | 4.052 | not run | not run | not run |}} {{| tcq_3ghz | CLK rising to Q rising, from the clock edge that caused it, nominal mode, 3 GHz, 10 fF | none | ps | schematic | 290.8 | 363.4 | 332.5 | 254.7 | 233.3 | 292.2 | 289.9 |}} {{- fmax_nominal and fmax_lowpower at tt, ss_cold and ff_hot only, with the reason "a search of nine runs; CI takes the typical corner and both extremes, and make crossings takes every corner".}}}

test div-misses "a stretch row outside its limit is named, and the binding rows meet theirs" -body {
    divide
    line_of {^(Outside the limit|Every value).*$}
} -result {{Every value that has a limit meets it.} {Outside the limit: lowpower_2ghz at ss_cold.}}

test div-xcheck "the cross-checks stand on the page with the lower bound" -body {
    divide
    list [llength [line_of {158\.798 uW over 32 input periods of 333\.333 ps, against 158\.743 uW from signoff, 0\.034 % apart}]] \
        [line_of {^\| ss_cold \| 51\.7184 .*$}] \
        [llength [line_of {^\| fmax_lowpower \| ss_cold \| 1\.51406 \| 1\.51406 GHz: 16 rises.* \| 1\.55938 GHz: 12 rises.*\|$}]] \
        [line_of {^\| high \| VPB \|.*$}] \
        [llength [line_of {lower bound on the body current, because R and C extraction has no well junctions or parasitic bipolars}]]
} -result {1 {{| ss_cold | 51.7184 | 51.7183 | 0.0001 |}} 1 {{| high | VPB | 59.2041 | 59.1577 | 13.8712 | 45.2864 | 0.079 |}} 1}

test div-project-config "the project's configuration reads, with every row of tspc_div2" -body {
    set script {
        source [file join [lindex $argv 0] char readers.tcl]
        set config [read_config [file join [lindex $argv 0] signoff hantile.toml] [lindex $argv 0]]
        foreach spec [dict get $config spec] {
            if {([dict exists $spec cell] && [dict get $spec cell] eq "tspc_div2") || [string match tspc_div2.* [dict get $spec figure]]} {
                puts [dict get $spec name]
            }
        }
    }
    set path [file join $scratch read_config.tcl]
    set handle [open $path w]
    puts $handle $script
    close $handle
    lsort [split [exec tclsh $path $root] \n]
} -result [lsort {nominal_3ghz lowpower_500mhz fmin_nominal fmin_lowpower duty_3ghz power_3ghz area nominal_3ghz_mc
    duty_3ghz_mc lowpower_2ghz bias_current_125c fmax_nominal fmax_lowpower tcq_3ghz edge_triangle_nominal
    edge_triangle_lowpower edge_slowrise_nominal edge_slowrise_lowpower edge_slowfall_nominal edge_slowfall_lowpower
    mode sine_100mhz_nominal sine_100mhz_lowpower}]

test div-unknown-page "an unknown page fails" -body {
    set failed [catch {exec tclsh [file join $root char datasheet.tcl] $divider [file join $scratch out.md] $divider_xcheck sc_lpf 2>@1} message]
    list $failed [lindex [split $message \n] 0]
} -result {1 {datasheet: FAIL, no page sc_lpf, only primitives and tspc_div2}}

# each missing piece
foreach {name folder file pattern} {
    report       run    report.json                             {cannot read}
    values       run    spec/values.csv                         {cannot read}
    edge_log     run    spec/edge/ss_cold_cload_1e-14_fall_2e-08_rise_2.4e-11_vdd_0.8_vfbb_0.4/run.log {cannot read}
    edge_deck    run    spec/edge/ff_hot_cload_1e-14_fall_2.4e-11_rise_2e-08_vfbb_0.0/run.sp {cannot read}
    edge_run     run    spec/edge/tt_cload_1e-14_fall_2e-08_rise_2e-08_vfbb_0.0 {holds 0 runs at tt}
    mode_log     run    spec/mode/ss_cold_cload_1e-14_vfbb_0.0/run.log {cannot read}
    mode_netlist run    spec/mode/tt_cload_1e-14_vfbb_0.0/cells.spice {cannot read}
    power        xcheck power.txt                               {cannot read}
    duty         xcheck duty.txt                                {cannot read}
    edge_count   xcheck edge_count.txt                          {cannot read}
    body_current xcheck body_current.txt                        {cannot read}
    tcq          xcheck tcq.txt                                 {cannot read}
} {
    test div-missing-$name "a run without $file gives no page" -body {
        set from [expr {$folder eq "run" ? $divider : $divider_xcheck}]
        set copy [copied $from missing_$name]
        file delete -force [file join $copy $file]
        if {$folder eq "run"} {
            refused $pattern $copy
        } else {
            refused $pattern {} $copy
        }
    } -result ok
}

test div-missing-config "no configuration, no page" -body {
    refused {cannot read} {} {} [file join $scratch absent.toml]
} -result ok

test div-missing-include "a configuration whose include is missing fails" -body {
    set config [config_with include tspc_div2.toml {^include = .*$} {include = "tests/cases/datasheet/absent.toml"}]
    refused {cannot read} {} {} $config
} -result ok

# each missing section
test div-no-corners "a configuration without corners fails" -body {
    refused {has no \[\[corner\]\]} {} {} [config_with corners tspc_div2.limits.toml {^\[\[corner\]\]$} {[[place]]}]
} -result ok

test div-no-spec-check "a report that does not say why the area is missing fails" -body {
    refused {does not say that tspc_div2 has no layout} [run_with no_spec report.json {has no layout yet} {was not drawn}]
} -result ok

test div-no-verdict "a report without its verdict fails" -body {
    refused {has no verdict} [run_with no_verdict report.json {"verdict"} {"outcome"}]
} -result ok

test div-no-peak "a mode run that does not print its peak VPB current fails" -body {
    refused {prints ivpb_peak_ua 0 times} [run_with no_peak $mode_tt/run.log {^ivpb_peak_ua = .*$} {}]
} -result ok

test div-peak-twice "a mode run that prints a figure twice fails" -body {
    refused {prints divides_nominal 2 times} [run_with peak_twice $mode_tt/run.log {^(divides_nominal = .*)$} "\\1\n\\1"]
} -result ok

foreach file {power duty edge_count body_current tcq} {
    test div-no-summary-$file "$file.txt without its summary fails" -body {
        refused {does not end in a passing summary} {} [xcheck_with no_summary_$file $file.txt {^[-a-z]+: [0-9]+ passed, 0 failed$} {}]
    } -result ok
}

test div-failed-xcheck "a failed cross-check gives no page" -body {
    refused {does not end in a passing summary} {} [xcheck_with failed power.txt {^power: 1 passed, 0 failed$} "power: FAIL, 160.000 uW here\npower: 0 passed, 1 failed"]
} -result ok

test div-fail-line "a FAIL line before a passing summary is not read as a pass" -body {
    refused {cannot read "duty: FAIL} {} [xcheck_with fail_line duty.txt {^(duty: 7 passed)} "duty: FAIL, tt: swapped\n\\1"]
} -result ok

# rows missing from values.csv
foreach {name pattern message} {
    corner      {^duty_3ghz,ss_hot .*\n}        {values.csv has no duty_3ghz at ss_hot}
    row         {^lowpower_2ghz,.*\n}           {values.csv has no lowpower_2ghz at tt}
    search      {^fmax_nominal,ss_cold .*\n}    {values.csv has no fmax_nominal at ss_cold}
    mode        {^mode,tt .*\n}                 {values.csv has no mode at tt}
    sample      {^duty_3ghz_mc,.* sample 7,.*\n} {not 1 to 20}
} {
    test div-missing-row-$name "values.csv without $message fails" -body {
        refused $message [run_with missing_row_$name spec/values.csv $pattern {}]
    } -result ok
}

test div-extra-corner "a row at a corner that the configuration leaves out fails" -body {
    refused {power_3ghz at ss_hot, which the configuration does not run} \
        [run_with extra spec/values.csv {^power_3ghz,tt( .*)$} "power_3ghz,tt\\1\npower_3ghz,ss_hot\\1"]
} -result ok

test div-other-conditions "a row run at other conditions than the configuration's fails" -body {
    refused {not at tt with} {} {} [config_with conditions tspc_div2.toml {fin = 100e6} {fin = 200e6}]
} -result ok

# garbled and non-finite values
foreach {name value} {garbled high nan NaN inf inf} {
    test div-value-$name "a value of $value fails" -body {
        refused {holds no finite number} [run_with value_$name spec/values.csv {^(nominal_3ghz,tt [^,]*),1\.0,} "\\1,$value,"]
    } -result ok
}

test div-mode-nan "a mode run that prints nan fails" -body {
    refused {gives ivnb_peak_ua as nan} [run_with mode_nan $mode_tt/run.log {^ivnb_peak_ua = .*$} {ivnb_peak_ua = nan}]
} -result ok

test div-xcheck-nan "a cross-check line with nan fails" -body {
    refused {cannot read "power tt: nan uW} {} [xcheck_with nan power.txt {^power tt: [0-9.]+ uW} {power tt: nan uW}]
} -result ok

test div-edge-garbled "an applied rise that is no number fails" -body {
    refused {gives rise_ns as 2.0x} [run_with edge_garbled $edge_tt/run.log {^rise_ns = .*$} {rise_ns = 2.0x}]
} -result ok

test div-config-garbled "a configuration line that cannot be read fails" -body {
    refused {cannot read} {} {} [config_with garbled tspc_div2.toml {^(stretch = true)$} {\1 yes}]
} -result ok

# edge runs against values.csv and their own deck
test div-edge-disagrees "an edge run whose divides disagrees with values.csv fails" -body {
    refused {gives divides as 0.0000000000e+00, values.csv edge_triangle_nominal at tt as 1.0} \
        [run_with edge_disagrees $edge_tt/run.log {^divides = .*$} {divides = 0.0000000000e+00}]
} -result ok

foreach figure {rise_ns fall_ns} {
    test div-edge-no-$figure "an edge run that does not print $figure fails" -body {
        refused "does not print $figure" [run_with edge_no_$figure $edge_tt/run.log "^$figure = .*\n" {}]
    } -result ok
}

foreach {name pattern replacement message} {
    silent   {^divides = .*\n}   {}                                       {prints no divides and does not say}
    twice    {^(divides = .*)$}  "\\1\n\\1"                              {prints divides 2 times}
    error    {^(divides = .*)$}  "Error: no such vector applied_rise\n\\1" {reports "Error: no such vector}
    both     {^(divides = .*)$}  "edge: the applied edges are off the nominal rise of 2e-08 s and fall of 2e-08 s\n\\1" {says that the applied edges are off}
    half     {^divides = .*$}    {divides = 5.0000000000e-01}             {neither 0 nor 1}
    off      {^rise_ns = .*$}    {rise_ns = 2.0300000000e+01}             {judged an applied rise_ns of 2.0300000000e+01, off the deck's rise of 2e-08 s}
} {
    test div-edge-$name "an edge run with $name divides or edges fails" -body {
        refused $message [run_with edge_$name $edge_tt/run.log $pattern $replacement]
    } -result ok
}

test div-edge-frequency "edge runs at two clock frequencies fail" -body {
    refused {not at one frequency} [run_with edge_frequency $edge_tt/run.sp {fin=20e6} {fin=25e6}]
} -result ok

test div-edge-missing-value "an edge run that divides while values.csv lacks it fails" -body {
    refused {values.csv edge_triangle_nominal at tt as nothing} [run_with edge_missing_value spec/values.csv {^edge_triangle_nominal,tt .*\n} {}]
} -result ok

# An edge row that failed at one corner: the table, the CLK function and the results say where.
test div-edge-fails-once "an edge row that does not divide at one corner is stated as failing there" -body {
    run_with edge_fails_once spec/values.csv {^(edge_slowfall_lowpower,ss_cold [^,]*),1\.0,} {\1,0.0,}
    set run [copied [file join $scratch edge_fails_once] edge_fails_once_log $edge_slowfall_cold/run.log {^divides = .*$} {divides = 0.0000000000e+00}]
    lassign [divide $run] failed written
    list $failed $written [line_of {^\| CLK \|.*$}] [line_of {^\| edge_slowfall_lowpower \| divides,.*$}] \
        [lindex [line_of {^(Outside the limit|Every value).*$}] 0]
} -result {0 1 {{| CLK | input | clock, full swing, 50 % duty, edge times from 10 to 90 %. Divides at 20 MHz with a 20 ns rise and fall and with a 20 ns rise and a 0.024 ns fall, at every corner in both modes. Divides at 20 MHz with a 0.024 ns rise and a 20 ns fall, at every corner in nominal mode. In low-power mode with a 0.024 ns rise and a 20 ns fall (edge_slowfall_lowpower), it does not divide at ss_cold and divides at the other corners. The search of `make crossings` at 10 MHz divided with equal edges of 32.5 ns at every named corner in both modes. Every row is measured with a 50 % CLK. At the ss corners the output duty at 3 GHz in nominal mode follows the CLK duty. A CLK a few points from 50 % puts it outside 45 to 55 % (duty_3ghz), and further off the cell stops dividing 3 GHz. |}} {{| edge_slowfall_lowpower | divides, 0.024 / 20 | divides, 0.024 / 20 | does not divide, 0.024 / 20 | divides, 0.024 / 20 | divides, 0.024 / 20 | divides, 0.024 / 20 | divides, 0.024 / 20 |}} {Outside the limit: edge_slowfall_lowpower at ss_cold.}}

test div-edge-off "an edge run whose applied edges were off judges nothing, and the page says so" -body {
    run_with edge_off spec/values.csv {^edge_slowfall_lowpower,ss_cold .*\n} {}
    set run [copied [file join $scratch edge_off] edge_off_log $edge_slowfall_cold/run.log {^divides = .*$} \
        {edge: the applied edges are off the nominal rise of 2.4e-11 s and fall of 2e-08 s}]
    lassign [divide $run] failed written
    list $failed $written [regexp {\(edge_slowfall_lowpower\), it is not judged at ss_cold \(the applied edges were off\) and divides at the other corners\. The search} [lindex [line_of {^\| CLK \|.*$}] 0]] \
        [lindex [split [lindex [line_of {^\| edge_slowfall_lowpower \| divides.*$}] 0] |] 4] \
        [lindex [line_of {^Outside the limit.*$}] 0]
} -result {0 1 1 { not judged, 0.024 / 20 } {Outside the limit: edge_slowfall_lowpower at ss_cold (not judged, because the applied edges were off).}}

test div-edge-off-stored "an edge run that judged nothing while values.csv holds a verdict fails" -body {
    refused {prints no divides, values.csv gives edge_triangle_nominal at tt as 1.0} \
        [run_with edge_off_stored $edge_tt/run.log {^divides = .*$} {edge: the applied edges are off the nominal rise of 2e-08 s and fall of 2e-08 s}]
} -result ok

# clock to Q
test div-stale-tcq "a clock-to-Q cross-check of another run fails" -body {
    refused {quotes tcq_3ghz at tt as 291.00} {} [xcheck_with stale_tcq tcq.txt {290\.84 ps from signoff} {291.00 ps from signoff}]
} -result ok

test div-tcq-twice "a clock-to-Q cross-check with two figures fails" -body {
    refused {holds 2 clock-to-Q figures} {} [xcheck_with tcq_twice tcq.txt {^(tcq tt: .*)$} "\\1\n\\1"]
} -result ok

# a row that gives the page a condition of its runs, run and configured without it
test div-duty-no-fin "a duty_3ghz row and runs without fin fail" -body {
    set run [run_with duty_no_fin spec/values.csv {^(duty_3ghz,\S+ cload=1e-14) fin=3000000000\.0} {\1}]
    refused {the row duty_3ghz sets no fin} $run {} [config_with duty_no_fin tspc_div2.limits.toml {^(max = 55\nunit = "%"\n)at = .*$} {\1at = {vfbb = 0.0, cload = 10e-15}}]
} -result ok

test div-tcq-no-fin "a tcq_3ghz row and runs without fin fail" -body {
    set run [run_with tcq_no_fin spec/values.csv {^(tcq_3ghz,\S+ cload=1e-14) fin=3000000000\.0} {\1}]
    refused {the row tcq_3ghz sets no fin} $run {} [config_with tcq_no_fin tspc_div2.toml {^(stretch = true\n)at = \{vfbb = 0\.0, fin = 3\.0e9, cload = 10e-15\}$} {\1at = {vfbb = 0.0, cload = 10e-15}}]
} -result ok

test div-tcq-no-cload "a tcq_3ghz row and runs without cload fail" -body {
    set run [run_with tcq_no_cload spec/values.csv {^(tcq_3ghz,\S+) cload=1e-14} {\1}]
    refused {the row tcq_3ghz sets no cload} $run {} [config_with tcq_no_cload tspc_div2.toml {^(stretch = true\n)at = \{vfbb = 0\.0, fin = 3\.0e9, cload = 10e-15\}$} {\1at = {vfbb = 0.0, fin = 3.0e9}}]
} -result ok

test div-tcq-missing-row "a configuration without tcq_3ghz fails" -body {
    refused {has no row tcq_3ghz} {} {} [config_with no_tcq tspc_div2.toml {^cell = "tspc_div2"\n(unit = "ps")$} "cell = \"prim_inv_1x\"\n\\1"]
} -result ok

# Monte Carlo range in both orders
test div-samples-reversed "the sample range does not depend on the order of the samples" -body {
    set handle [open [file join $divider spec values.csv]]
    set text [read $handle]
    close $handle
    set samples [regexp -all -inline -line {^duty_3ghz_mc,.*$} $text]
    set others [lsearch -all -inline -not -regexp [split [string trim $text] \n] {^duty_3ghz_mc,}]
    set run [copied $divider samples_reversed]
    set handle [open [file join $run spec values.csv] w]
    puts $handle [join [concat $others [lreverse $samples]] \n]
    close $handle
    lassign [divide $run] failed written
    list $failed $written [line_of {^\| duty_3ghz_mc \|.*$}]
} -result {0 1 {{| duty_3ghz_mc | output duty cycle at 3 GHz, every mismatch sample | 45 to 55 | % | schematic | 49.16 to 51.54 over 20 samples | not run | not run | not run | not run | not run | not run |}}}

test div-samples-spread "a sample outside the limit is counted" -body {
    set run [run_with samples_spread spec/values.csv {^(duty_3ghz_mc,tt [^,]* sample 4),[0-9.]+,} {\1,44.5,}]
    lassign [divide $run] failed written
    list $failed $written [line_of {^\| duty_3ghz_mc \|.*$}] [line_of {^Outside the limit: duty_3ghz_mc.*$}]
} -result {0 1 {{| duty_3ghz_mc | output duty cycle at 3 GHz, every mismatch sample | 45 to 55 | % | schematic | 44.5 to 51.54 over 20 samples | not run | not run | not run | not run | not run | not run |}} {{Outside the limit: duty_3ghz_mc at tt (1 of 20 samples).}}}

# the duty cross-check's worst corner, in both orders
test div-duty-worst-moved "a worst corner that is the largest difference is taken wherever it is" -body {
    set folder [xcheck_with duty_tt duty.txt {^(duty tt: .*), 0\.0000 points apart$} {\1, 0.0003 points apart}]
    set handle [open [file join $folder duty.txt]]
    set text [read $handle]
    close $handle
    regsub -line {^duty worst: .*$} $text {duty worst: tt, 0.0003 points apart, tolerance 0.01} text
    set handle [open [file join $folder duty.txt] w]
    puts -nonewline $handle $text
    close $handle
    lassign [divide {} $folder] failed written
    list $failed $written [line_of {^The largest difference.*$}]
} -result {0 1 {{The largest difference is 0.0003 points (tt), against a tolerance of 0.01 points.}}}

test div-duty-worst-wrong "a worst corner that is not the largest difference fails" -body {
    refused {names ss_cold as its worst corner} {} [xcheck_with duty_wrong duty.txt {^(duty tt: .*), 0\.0000 points apart$} {\1, 0.0003 points apart}]
} -result ok

# cross-checks of another run
test div-stale-power "a power cross-check of another run fails" -body {
    refused {quotes power_3ghz at tt as 158.700} {} [xcheck_with stale power.txt {158\.743 uW from signoff} {158.700 uW from signoff}]
} -result ok

test div-stale-fmax "an fmax bracket of another run fails" -body {
    refused {quotes fmax_lowpower at ff_hot} {} [xcheck_with stale_fmax edge_count.txt {fmax 4\.05156 GHz} {fmax 4.1 GHz}]
} -result ok

test div-stale-body "a body-current check of another run fails" -body {
    refused {quotes bias_current_125c at tt} {} [xcheck_with stale_body body_current.txt {bias_current_125c 0\.0932229 uA} {bias_current_125c 0.0932 uA}]
} -result ok

test div-missing-bracket "an fmax search that the cross-check leaves out fails" -body {
    refused {does not judge fmax_nominal at ss_cold} {} [xcheck_with no_bracket edge_count.txt {^edge-count fmax_nominal ss_cold: .*\n} {}]
} -result ok

# netlists
test div-layout "rows from the extracted netlist say so, with the area from its row" -body {
    set run [copied $divider layout]
    set path [file join $run spec values.csv]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split [string trim $text] \n] {
        if {[regexp {^(nominal|lowpower|fmin|duty|power|fmax|mode|sine|bias|edge|tcq|nodivide)} $line]} {
            regsub {,schematic$} $line {,layout} line
        }
        lappend lines $line
    }
    lappend lines "area,the bounding box of tspc_div2,352.5,um2,layout"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    set path [file join $run report.json]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set key "\"figures\": \{"
    set text [string map [list $key "$key\"tspc_div2.area_um2\": 352.5, "] $text]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    set xcheck [copied $divider_xcheck layout_xcheck]
    foreach file {power.txt duty.txt edge_count.txt body_current.txt tcq.txt} {
        set path [file join $xcheck $file]
        set handle [open $path]
        set text [read $handle]
        close $handle
        regsub -all {on the schematic} $text {on the layout} text
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }
    lassign [divide $run $xcheck] failed written message
    list $failed $written [llength [line_of {simulated on the netlist that Magic extracted from the layout}]] \
        [line_of {^\| area \|.*$}] [llength [line_of {^\| \w+ \| .* \| extracted \|}]]
} -result {0 1 1 {{| area | cell area including its guard ring | at most 400 | um2 | layout | 352.5 |  |  |  |  |  |  |}} 23}

test div-mixed-netlist "rows of the cell on both netlists fail" -body {
    refused {on 2 netlists} [run_with mixed spec/values.csv {^(duty_3ghz,.*),schematic$} {\1,layout}]
} -result ok

test div-xcheck-netlist "a cross-check on another netlist than the run's fails" -body {
    refused {quotes power_3ghz at tt as 158.743 on the layout} {} [xcheck_with netlist power.txt {on the schematic} {on the layout}]
} -result ok

foreach {name value} {nan {"nan"} negative -12 huge 1e400} {
    test div-area-$name "an area of $value fails" -body {
        refused {gives tspc_div2.area_um2 as} [run_with area_$name report.json {"figures": \{} "\"figures\": \{\"tspc_div2.area_um2\": $value,"]
    } -result ok
}

# the mode row against its own runs, and the pins against the netlist
test div-mode-disagrees "a mode run whose log disagrees with values.csv fails" -body {
    set run [run_with mode_disagrees $mode_tt/run.log {^divides = .*$} {divides = 0.0000000000e+00}]
    copied $run mode_disagrees_log $mode_tt/run.log {^divides_lowpower = .*$} {divides_lowpower = 0.0000000000e+00}
    refused {values.csv mode at tt as 1.0} [file join $scratch mode_disagrees_log]
} -result ok

test div-mode-product "a mode run whose divides is not the product of both modes fails" -body {
    refused {not the product of both modes} [run_with mode_product $mode_tt/run.log {^divides_nominal = .*$} {divides_nominal = 0.0000000000e+00}]
} -result ok

test div-pins "a netlist whose pins differ from the port table fails" -body {
    refused {has the pins CLK Q VDD VSS VPB} [run_with pins $mode_tt/cells.spice {^(\.subckt tspc_div2 CLK Q VDD VSS) VNB VPB$} {\1 VPB}]
} -result ok

# tspc_div2 page on the first extracted run
set layout_run [file join $fixtures divider_layout run]
set layout_xcheck [file join $fixtures divider_layout xcheck]
set made {`signoff run signoff/hantile.toml` at commit [0-9a-f]+}

proc extracted {{signoff {}} {xcheck {}} {picture {}} {output {}}} {
    global layout_run layout_xcheck
    if {$signoff eq ""} {
        set signoff $layout_run
    }
    if {$xcheck eq ""} {
        set xcheck $layout_xcheck
    }
    return [divide $signoff $xcheck {} $picture $output]
}

proc refused_layout {pattern args} {
    lassign [extracted {*}$args] failed written message
    if {$failed && !$written && [string match "datasheet: FAIL, *$pattern*" $message]} {
        return ok
    }
    return [list $failed $written $message]
}

# a regsub on each line of one file, in place
proc edit {path pattern replacement} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[regsub -all -line $pattern $text $replacement text] == 0} {
        error "$pattern is not in $path"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc layout_with {name file pattern replacement} {
    global layout_run
    return [copied $layout_run $name $file $pattern $replacement]
}

# the area in both values.csv and report.json
proc layout_area {name value} {
    set run [layout_with $name spec/values.csv {^(area,the bounding box of tspc_div2),164\.2113,} "\\1,$value,"]
    edit [file join $run report.json] {"tspc_div2\.area_um2": 164\.2113} "\"tspc_div2.area_um2\": $value"
    return $run
}

proc blocks {} {
    global scratch
    set handle [open [file join $scratch out.md]]
    set text [read $handle]
    close $handle
    return [regsub -all {\n\n+} [string trim $text] "\f"]
}

test layout-good "the extracted run gives the tspc_div2 page" -body {
    lrange [extracted] 0 1
} -result {0 1}

test layout-lead "the lead says that the figures come from the extracted netlist" -body {
    extracted
    list [llength [line_of {simulated on the netlist that Magic extracted from the layout, with its wire resistance}]] \
        [llength [line_of {simulated on the schematic netlist}]]
} -result {1 0}

test layout-binding "every binding row names the extracted netlist at every corner it runs" -body {
    extracted
    list [llength [line_of {^\| (nominal_3ghz|lowpower_500mhz|fmin_nominal|fmin_lowpower|duty_3ghz) \| .* \| extracted( \| [0-9.]+){7} \|$}]] \
        [line_of {^\| power_3ghz \|.*$}] [line_of {^\| duty_3ghz \|.*$}]
} -result {5 {{| power_3ghz | average supply power at 3 GHz, nominal mode, 10 fF load | at most 250 | uW | extracted | 190.8 | not run | not run | not run | not run | not run | not run |}} {{| duty_3ghz | output duty cycle at 3 GHz, nominal mode | 45 to 55 | % | extracted | 52.1 | 50.23 | 54.5 | 51.12 | 52.26 | 53.26 | 51.23 |}}}

test layout-monte-carlo "both Monte Carlo rows give their range on the extracted netlist" -body {
    extracted
    list [line_of {^\| nominal_3ghz_mc \|.*$}] [line_of {^\| duty_3ghz_mc \|.*$}]
} -result {{{| nominal_3ghz_mc | nominal mode divides a 3 GHz input, every mismatch sample | at least 1 |  | extracted | 1 in all 20 samples | not run | not run | not run | not run | not run | not run |}} {{| duty_3ghz_mc | output duty cycle at 3 GHz, every mismatch sample | 45 to 55 | % | extracted | 50.52 to 53.66 over 20 samples | not run | not run | not run | not run | not run | not run |}}}

test layout-area "the area comes from its row, with the limit" -body {
    extracted
    list [line_of {^\| area \|.*$}] [line_of {^The bounding box.*$}]
} -result [list {{| area | cell area including its guard ring | at most 400 | um2 | layout | 164.2 |  |  |  |  |  |  |}} \
    [list "The bounding box, guard ring included, is 164.2 um2, within the specification's limit of at most 400 um2. This is the area row of `signoff run signoff/hantile.toml` at commit [exec git -C $root rev-parse --short HEAD]$off_head."]]

test layout-picture "the layout section links the picture from the page's folder" -body {
    extracted
    set link [line_of {^!\[layout of tspc_div2\]\(.*\)$}]
    regexp {\((.*)\)} [lindex $link 0] - path
    list [llength $link] [file normalize [file join $scratch $path]] [llength [line_of {^The cell is one row of columns: the clock buffer, the three TSPC stages and the output buffer\..*P\+ guard ring on VSS.*Metal3}]]
} -result [list 1 [file join $root doc datasheet tspc_div2_layout.png] 1]

test layout-picture-beside "a picture beside the page is linked by its name" -body {
    set folder [file join $scratch beside]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $root doc datasheet tspc_div2_layout.png] [file join $folder layout.png]
    lassign [extracted {} {} [file join $folder layout.png] [file join $folder page.md]] failed written
    set handle [open [file join $folder page.md]]
    set text [read $handle]
    close $handle
    list $failed $written [regexp -all -line {^!\[layout of tspc_div2\]\(layout\.png\)$} $text]
} -result {0 1 1}

test layout-lower-bound "the bias figure is called a lower bound where it is shown" -body {
    extracted
    set text [blocks]
    set index [lsearch -regexp [split $text \f] {(?n)^\| bias_current_125c \|}]
    set stretch [lrange [split $text \f] $index [expr {$index + 4}]]
    llength [lsearch -all -regexp $stretch {^The bias_current_125c figure is a lower bound on the current of the body-bias pins, because R and C extraction has no well junctions or parasitic bipolars\.$}]
} -result 1

test layout-tables-name-run "the paragraph before every table names the run" -body {
    extracted
    set pieces [split [blocks] \f]
    set tables 0
    set unnamed {}
    foreach index [lsearch -all -regexp $pieces {^\|}] {
        incr tables
        if {![regexp "$made|From make (crossings|characterise) at commit" [lindex $pieces [expr {$index - 1}]]]} {
            lappend unnamed [lindex [split [lindex $pieces $index] \n] 0]
        }
    }
    list $tables $unnamed
} -result {20 {}}

test layout-xcheck "the cross-checks of the extracted run stand on the page" -body {
    extracted
    list [llength [line_of {190\.835 uW over 32 input periods of 333\.333 ps, against 190\.822 uW from signoff, 0\.007 % apart}]] \
        [line_of {^\| high \| VPB \|.*$}]
} -result {1 {{| high | VPB | 58.3173 | 58.2709 | 12.9874 | 45.2835 | 0.080 |}}}

test layout-tcq "the extracted run gives clock-to-Q at every corner and its cross-check" -body {
    extracted
    list [line_of {^\| Q rising \(ps\) \|.*$}] \
        [llength [line_of {Q rose 292\.11 ps and fell 290\.35 ps after the late clock edges that caused them, against 290\.84 ps from signoff in }]]
} -result {{{| Q rising (ps) | 290.8 | 363.4 | 332.5 | 254.7 | 233.3 | 292.2 | 289.9 |}} 1}

test layout-clock "the extracted run's CLK states every edge shape at every corner in both modes" -body {
    extracted
    line_of {^\| CLK \|.*$}
} -result {{| CLK | input | clock, full swing, 50 % duty, edge times from 10 to 90 %. Divides at 20 MHz with a 20 ns rise and fall and with a 20 ns rise or fall alone (the other edge 0.024 ns), at every corner in both modes. The search of `make crossings` at 10 MHz divided with equal edges of 32.5 ns at every named corner in both modes. Every row is measured with a 50 % CLK. At the ss corners the output duty at 3 GHz in nominal mode follows the CLK duty. A CLK a few points from 50 % puts it outside 45 to 55 % (duty_3ghz), and further off the cell stops dividing 3 GHz. |}}

test schematic-no-picture "the schematic run shows no layout" -body {
    divide
    list [llength [line_of {^!\[layout}]] [line_of {^The run simulated the cell before it had a layout.*$}]
} -result {0 {{The run simulated the cell before it had a layout, so there is no layout to show.}}}

test schematic-lower-bound "the schematic run names the schematic as the reason for the lower bound" -body {
    divide
    line_of {^The bias_current_125c figure is a lower bound.*$}
} -result {{The bias_current_125c figure is a lower bound on the current of the body-bias pins, because the schematic has no well junctions or parasitic bipolars.}}

# the area row
test layout-no-area "an extracted run without the area row fails" -body {
    refused_layout {values.csv has no area, while report.json gives tspc_div2.area_um2 as 164.2113} \
        [layout_with no_area spec/values.csv {^area,.*\n} {}]
} -result ok

test layout-no-area-anywhere "an extracted run without any area, and no word of a missing layout, fails" -body {
    set run [layout_with no_area_anywhere spec/values.csv {^area,.*\n} {}]
    edit [file join $run report.json] {^\s*"tspc_div2\.area_um2": .*\n} {}
    refused_layout {does not say that tspc_div2 has no layout} $run
} -result ok

foreach {name value message} {
    garbled  164.2x113 {holds no finite number}
    empty    {}        {holds no finite number}
    nan      nan       {holds no finite number}
    huge     1e400     {holds no finite number}
    zero     0         {values.csv gives area as 0}
    negative -164.2113 {values.csv gives area as -164.2113}
} {
    test layout-area-$name "an area of \"$value\" fails" -body {
        refused_layout $message [layout_with area_$name spec/values.csv {^(area,the bounding box of tspc_div2),164\.2113,} "\\1,$value,"]
    } -result ok
}

test layout-area-report "an area row that the report contradicts fails" -body {
    refused_layout {report.json gives tspc_div2.area_um2 as 164.2113, values.csv area as 170} \
        [layout_with area_report spec/values.csv {^(area,the bounding box of tspc_div2),164\.2113,} {\1,170,}]
} -result ok

foreach {name where netlist message} {
    other_cell {the bounding box of prim_inv_1x}  layout    {on the bounding box of prim_inv_1x, not of tspc_div2}
    corner     {tt}                               layout    {holds area at a corner}
    schematic  {the bounding box of tspc_div2}    schematic {gives a bounding box on the schematic}
    sample     {the bounding box of tspc_div2 sample 1} layout {gives a bounding box per sample}
    misspelt   {the bounding bx of tspc_div2}     layout    {names no known corner}
} {
    test layout-area-$name "an area row at \"$where\" on the $netlist fails" -body {
        refused_layout $message [layout_with area_$name spec/values.csv {^area,the bounding box of tspc_div2,(.*),layout$} "area,$where,\\1,$netlist"]
    } -result ok
}

test layout-area-twice "an area row given twice fails" -body {
    refused_layout {holds area more than once} [layout_with area_twice spec/values.csv {^(area,.*)$} "\\1\n\\1"]
} -result ok

# the limit of 400 um2, met at the limit and missed just past it
foreach {name value within table} {
    at   400     within  {Every value that has a limit meets it.}
    past 400.001 outside {Outside the limit: area.}
} {
    test layout-area-limit-$name "an area of $value um2 is $within the limit" -body {
        lassign [extracted [layout_area area_limit_$name $value]] failed written
        list $failed $written [llength [line_of "^The bounding box, guard ring included, is [format %.4g $value] um2, $within the specification's limit of at most 400 um2\\."]] \
            [lindex [line_of {^(Outside the limit|Every value).*$}] 0]
    } -result [list 0 1 1 $table]
}

test layout-area-no-limit "an area row without a limit says so" -body {
    set config [config_with area_no_limit tspc_div2.limits.toml {^max = 400$} {}]
    lassign [divide $layout_run $layout_xcheck $config] failed written
    list $failed $written [line_of {^The bounding box.*$}]
} -result [list 0 1 [list "The bounding box, guard ring included, is 164.2 um2, and has no limit. This is the area row of `signoff run signoff/hantile.toml` at commit [exec git -C $root rev-parse --short HEAD]$off_head."]]

test layout-no-area-row "a configuration without an area row fails" -body {
    refused {has no area row of tspc_div2} $layout_run $layout_xcheck [config_with no_area_row tspc_div2.limits.toml {^figure = "tspc_div2\.area_um2"$} {figure = "prim_inv_1x.area_um2"}]
} -result ok

# netlists: the cell's rows share one, so a mix is refused
test layout-binding-schematic "a binding row on the schematic while the others are on the layout fails" -body {
    refused_layout {on 2 netlists, not one: duty_3ghz on the schematic and the other 23 rows on the layout} \
        [layout_with binding_schematic spec/values.csv {^(duty_3ghz,.*),layout$} {\1,schematic}]
} -result ok

test layout-area-alone "the area on the layout while every other row is on the schematic fails" -body {
    refused_layout {on 2 netlists, not one: area on the layout and the other 23 rows on the schematic} \
        [layout_with area_alone spec/values.csv {^((?!area,).*),layout$} {\1,schematic}]
} -result ok

test layout-one-corner-schematic "one corner of a binding row on the schematic fails" -body {
    refused_layout {differs from the other lines of duty_3ghz in its netlist} \
        [layout_with corner_schematic spec/values.csv {^(duty_3ghz,ss_hot .*),layout$} {\1,schematic}]
} -result ok

# the picture
test layout-picture-missing "a missing layout picture gives no page" -body {
    refused_layout {cannot read the layout picture} {} {} [file join $scratch absent.png]
} -result ok

test layout-picture-garbled "a layout picture that is no PNG gives no page" -body {
    set path [file join $scratch garbled.png]
    set handle [open $path w]
    puts $handle "not a picture"
    close $handle
    refused_layout {is not a PNG picture} {} {} $path
} -result ok

test layout-mode-nan "a mode run of the extracted netlist that prints nan fails" -body {
    refused_layout {gives ivpb_peak_ua as nan} [layout_with mode_nan $mode_tt/run.log {^ivpb_peak_ua = .*$} {ivpb_peak_ua = nan}]
} -result ok

# the run that the page names: its stamp, its report and the tree
set head_short [exec git -C $root rev-parse --short HEAD]
set older_short [exec git -C $root rev-parse --short HEAD~1]

# a copy of a fixture run whose report lists what it read, without a stamp
proc fresh {name {from {}} {inputs {}}} {
    global scratch fixtures
    if {$from eq ""} {
        set from [file join $fixtures good]
    }
    set folder [file join $scratch $name]
    file delete -force $folder $folder.stamp $folder.start
    file copy $from $folder
    listing $folder $inputs
    return $folder
}

# {failed written message} of the primitives page on a run as it is
proc primitives {signoff} {
    global root fixtures scratch
    set output [file join $scratch out.md]
    file delete $output
    set failed [catch {exec tclsh [file join $root char datasheet.tcl] $signoff $output [file join $fixtures xcheck] 2>@1} message]
    return [list $failed [file exists $output] [regsub {\nchild process exited abnormally$} $message {}]]
}

proc stamp_tool {args} {
    global root said
    set failed [catch {exec tclsh [file join $root char stamp.tcl] {*}$args 2>@1} said]
    return $failed
}

test stamp-matching "a stamp that matches the tree gives a page naming its commit and report" -body {
    set run [fresh matching]
    stamp $run
    lassign [primitives $run] failed written
    list $failed $written [string match "*at commit $head_short$off_head (verdict OPEN). The run's report.json has the sha256 sum [string range [sha256 $run/report.json] 0 11] and lists the 3 files of the tree that the run read, each equal to its file in the tree the page was made in.*" [page]] \
        [expr {[string match *uncommitted* [page]] == ($off_head ne "")}]
} -result {0 1 1 1}

test stamp-older "a run stamped with an older commit names that commit, not HEAD" -body {
    set run [fresh older]
    stamp $run commit $older changed $older_changed
    lassign [primitives $run] failed written
    set made [expr {[llength $older_changed] ? " with uncommitted changes" : ""}]
    list $failed $written [string match "*at commit $older_short$made (verdict OPEN)*" [page]] [string match *$head_short* [page]]
} -result {0 1 1 0}

test stamp-older-unlisted "a stamp of a commit whose sources differ from the tree's, none listed as changed, gives no page" -body {
    set first [exec git -C $root rev-list --max-parents=0 HEAD]
    set run [fresh older_unlisted]
    stamp $run commit $first
    lassign [primitives $run] failed written message
    list $failed $written [string match "datasheet: FAIL, $run.stamp names commit [exec git -C $root rev-parse --short $first], and the tree's sources differ from it in: *, which the stamp does not list as changed. Run make signoff again" $message]
} -result {1 0 1}

test div-stamp-older "every mention of the run on the tspc_div2 page names the older commit of its stamp" -body {
    set run [fresh div_older $layout_run]
    stamp $run commit $older changed $older_changed
    lassign [as_is {divide $run $layout_xcheck}] failed written
    set text [slurp [file join $scratch out.md]]
    list $failed $written [lsort -unique [regexp -all -inline {toml` at commit [0-9a-f]+} $text]] [string match *$head_short* $text]
} -result [list 0 1 [list "toml` at commit $older_short"] 0]

test stamp-changed-since "a run of another tree is refused, naming its commit and every source changed since" -body {
    set run [fresh changed]
    set inputs $sources
    dict set inputs hantile/rules.tcl [string repeat 1 64]
    dict unset inputs cells/prim_inv_1x/prim_inv_1x.tcl
    dict set inputs cells/prim_gone/prim_gone.spice [string repeat 2 64]
    stamp $run commit $older inputs $inputs
    primitives $run
} -result [list 1 0 "datasheet: FAIL, [file join $scratch changed] is the run of commit $older_short, and the tree has changed since in: cells/prim_gone/prim_gone.spice, cells/prim_inv_1x/prim_inv_1x.tcl and hantile/rules.tcl. Run make signoff again"]

test div-stamp-changed-since "the tspc_div2 page of a run of another tree is refused" -body {
    set run [fresh div_changed $divider]
    set inputs $sources
    dict set inputs benches/edge.sp [string repeat 3 64]
    stamp $run inputs $inputs
    as_is {refused "is the run of commit $head_short, and the tree has changed since in: benches/edge.sp." $run}
} -result ok

test stamp-many-changed "a long list of changed sources is cut at ten" -body {
    set run [fresh many_changed]
    stamp $run inputs [dict map {file sum} $sources {expr {$file in $listed ? $sum : [string repeat 4 64]}}]
    lassign [primitives $run] failed written message
    list $failed $written [regexp {changed since in: (\S+, ){9}\S+ and [0-9]+ more\. Run make signoff again$} $message]
} -result {1 0 1}

test stamp-uncommitted "a run made with uncommitted sources says so where it names the run" -body {
    set run [fresh uncommitted]
    stamp $run changed {cells/prim_inv_1x/prim_inv_1x.spice benches/inv.sp}
    lassign [primitives $run] failed written
    list $failed $written [string match "*at commit $head_short with uncommitted changes (verdict OPEN)*" [page]] \
        [regexp "The run was made with uncommitted changes in cells/prim_inv_1x/prim_inv_1x\\.spice(, | and )benches/inv\\.sp(, \\S+)*( and \\S+)?, so it is not a run of commit $head_short alone\\." [page]]
} -result {0 1 1 1}

test div-stamp-uncommitted "the tspc_div2 page names a run with uncommitted sources as such" -body {
    set run [fresh div_uncommitted $layout_run]
    stamp $run changed {cells/tspc_div2/sizing.tcl}
    lassign [as_is {divide $run $layout_xcheck}] failed written
    list $failed $written [llength [line_of "This is the area row of `signoff run signoff/hantile.toml` at commit $head_short with uncommitted changes\\.$"]] \
        [llength [line_of {The run was made with uncommitted changes in cells/tspc_div2/sizing\.tcl(, \S+)*( and \S+)?, so}]]
} -result {0 1 1 1}

test stamp-missing "a run without a stamp gives no page" -body {
    set run [fresh missing]
    lassign [primitives $run] failed written message
    list $failed $written [string match "datasheet: FAIL, no stamp $run.stamp, so the commit of the run is unknown*" $message]
} -result {1 0 1}

test div-stamp-missing "a tspc_div2 run without a stamp gives no page" -body {
    as_is {refused {no stamp} [fresh div_missing $divider]}
} -result ok

# garbled stamps, each an edit of a good one
foreach {name pattern replacement message} {
    empty         {^(.|\n)*$}                       {}                    {has no commit line}
    no-commit     {^commit .*\n}                    {}                    {has no commit line}
    short-commit  {^commit ([0-9a-f]{7}).*$}        {commit \1}           {line 1 "commit}
    commit-twice  {^(commit .*)$}                   "\\1\n\\1"            {line 2 "commit}
    upper-commit  {^commit (.*)$}                   {commit \1X}          {line 1 "commit}
    no-report     {^report .*\n}                    {}                    {has no report line}
    short-report  {^report [0-9a-f](.*)$}           {report \1}           {line 2 "report}
    no-inputs     {^input .*\n}                     {}                    {has no input lines}
    input-no-sum  {^input \S+ (benches/divide\.sp)$} {input \1}           {"input benches/divide.sp" cannot be read}
    input-twice   {^(input \S+ benches/divide\.sp)$} "\\1\n\\1"           {benches/divide.sp" cannot be read}
    unknown-line  {^(report .*)$}                   "\\1\nverdict OPEN"   {line 3 "verdict OPEN" cannot be read}
    carriage      {^(commit .*)$}                   "\\1\r"               {line 1 "commit}
    changed-blank {^(report .*)$}                   "\\1\nchanged "       {line 3 "changed " cannot be read}
} {
    test stamp-garbled-$name "a stamp with $name gives no page" -body {
        set run [fresh garbled_$name]
        stamp $run
        set text [slurp $run.stamp]
        if {[regsub -all -line $pattern $text $replacement text] == 0} {
            error "$pattern is not in the stamp"
        }
        spit $run.stamp $text
        lassign [primitives $run] failed written said
        list $failed $written [string match "datasheet: FAIL, $run.stamp*$message*" $said]
    } -result {1 0 1}
}

test stamp-unknown-commit "a stamp of a commit that the repository does not hold gives no page" -body {
    set run [fresh unknown_commit]
    stamp $run commit 0123456789abcdef0123456789abcdef01234567
    lassign [primitives $run] failed written message
    list $failed $written [string match "*names commit 0123456789abcdef0123456789abcdef01234567, which this repository does not hold. Run make signoff again" $message]
} -result {1 0 1}

test stamp-other-report "a report.json that is not the one the stamp names gives no page" -body {
    set run [fresh other_report]
    stamp $run
    edit [file join $run report.json] {"OPEN"} {"PASS"}
    lassign [primitives $run] failed written message
    list $failed $written [string match "*report.json is not the report that $run.stamp names, so another signoff run wrote it. make signoff runs the whole sign-off again*" $message]
} -result {1 0 1}

test div-stamp-other-report "a tspc_div2 run replaced after its stamp gives no page" -body {
    set run [fresh div_other_report $divider]
    stamp $run
    edit [file join $run report.json] {"verdict": "OPEN"} {"verdict": "FAIL"}
    as_is {refused {is not the report that} $run}
} -result ok

test stamp-report-read-other "a report that read a source unlike the stamp's gives no page" -body {
    set inputs [dict create benches/divide.sp [string repeat 5 64]]
    set run [fresh read_other {} $inputs]
    stamp $run
    lassign [primitives $run] failed written message
    list $failed $written [string match "*report.json gives benches/divide.sp the sha256 [string repeat 5 64], and $run.stamp [dict get $sources benches/divide.sp]. Run make signoff again" $message]
} -result {1 0 1}

test stamp-report-unlisted "a report that read a file outside the stamp gives no page" -body {
    set run [fresh unlisted {} [dict create benches/divide.sp [dict get $sources benches/divide.sp] doc/tspc_div2.rst [string repeat 6 64]]]
    stamp $run
    lassign [primitives $run] failed written message
    list $failed $written [string match "*report.json lists doc/tspc_div2.rst as read, and $run.stamp does not hold it. Run make signoff again" $message]
} -result {1 0 1}

test stamp-report-no-inputs "a report that lists no inputs gives no page" -body {
    set run [file join $scratch no_inputs]
    file delete -force $run
    file copy [file join $fixtures good] $run
    stamp $run
    lassign [primitives $run] failed written message
    list $failed $written [string match "*report.json lists no inputs" $message]
} -result {1 0 1}

test stamp-report-built-only "a report that lists only built files gives no page" -body {
    set run [fresh built_only {} [dict create build/gds/prim_inv_1x.gds [string repeat 7 64]]]
    stamp $run
    lassign [primitives $run] failed written message
    list $failed $written [string match "*report.json lists no file of the tree as read" $message]
} -result {1 0 1}

# the stamp writer
test stamp-writer "stamp.tcl start and finish around a run give a stamp of HEAD and its report, which the page takes" -body {
    set run [fresh written]
    set started [list [stamp_tool start $run] [file exists $run.start] [file exists $run.stamp]]
    set finished [list [stamp_tool finish $run] [file exists $run.start]]
    set lines [split [slurp $run.stamp] \n]
    lassign [primitives $run] failed written
    list $started $finished [lindex $lines 0] [expr {[lindex $lines 1] eq "report [sha256 $run/report.json]"}] $failed $written
} -result [list {0 1 0} {0 0} "commit $head" 1 0 1]

test stamp-writer-clears "stamp.tcl start removes the old stamp, so a run that stops leaves none" -body {
    set run [fresh cleared]
    stamp $run
    stamp_tool start $run
    file delete [file join $run report.json]
    list [file exists $run.stamp] [stamp_tool finish $run] [string match "stamp: FAIL, $run holds no report.json, so signoff did not finish*" $said] \
        [file exists $run.stamp] [lindex [primitives $run] 0]
} -result {0 1 1 0 1}

test stamp-writer-no-start "stamp.tcl finish without its start writes no stamp" -body {
    set run [fresh unstarted]
    list [stamp_tool finish $run] [file exists $run.stamp] [string match "stamp: FAIL, no $run.start, which stamp.tcl start writes*" $said]
} -result {1 0 1}

test stamp-writer-garbled-start "stamp.tcl finish on a garbled start writes no stamp" -body {
    set run [fresh garbled_start]
    stamp_tool start $run
    edit $run.start {^commit .*$} {commit HEAD}
    list [stamp_tool finish $run] [file exists $run.stamp] [string match "stamp: FAIL, $run.start line 1 \"commit HEAD\" cannot be read*" $said]
} -result {1 0 1}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "datasheet: $passed passed, $failed failed"
exit [expr {$failed > 0}]
