# char/sweeps.tcl writing its tables from run folders made here, and the plot scripts

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sweeps]
set scratch [file join $root build test sweeps]
set script [file join $root char sweeps.tcl]

set sweepsLibrary 1
source $script

proc spit {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

proc case {name} {
    global cases
    slurp [file join $cases $name]
}

set temperatures {tt 27 ss_hot 125 ss_cold -40 ff_hot 125 ff_cold -40 sf 27 fs 27}

# A run folder as signoff sim leaves it, every point of every call with a good log, then
# changed by the overrides: {sweep folder corner value} to a log case, or to "nolog" or "absent".
proc characterised {name {overrides {}} {record record.tsv}} {
    global scratch temperatures
    set out [file join $scratch $name]
    file delete -force $out
    set text [case $record]
    foreach call [plan] {
        set sweep [dict get $call sweep]
        set folder [dict get $call folder]
        set bench [dict get $call bench]
        append text "seconds\t$sweep\t$folder\t12\n"
        foreach corner [dict get $call corners] {
            foreach value [dict get $call values] {
                set point [dict replace [dict get $call fixed] [dict get $call swept] $value]
                set temp [dict get $temperatures $corner]
                set params {}
                dict for {key number} $point {
                    if {$key eq "temp"} {
                        set temp $number
                    } else {
                        append params ".param $key=$number\n"
                    }
                }
                set process [lindex [split $corner _] 0]
                set template [expr {$bench eq "fmax" ? "deck_fmax.sp" : "deck.sp"}]
                set deck [string map [list @PROCESS@ $process @VDD@ [dict get $point vdd] @TEMP@ $temp \
                    @PARAMS@\n $params] [case $template]]
                set log [case ${bench}_good.log]
                set key [list $sweep $folder $corner $value]
                set change [expr {[dict exists $overrides $key] ? [dict get $overrides $key] : ""}]
                if {$change eq "absent"} {
                    continue
                }
                set run [file join $out $sweep $folder spec $bench ${corner}_${value}]
                spit [file join $run run.sp] $deck
                if {$change eq "nolog"} {
                    continue
                }
                if {$change ne ""} {
                    set log [case $change]
                }
                spit [file join $run run.log] $log
            }
        }
    }
    spit [file join $out record.tsv] $text
    return $out
}

# the tables step as make runs it: status, output, and the folder it wrote to
proc tabulate {out} {
    global script
    set dest $out/tables
    set status [catch {exec tclsh $script tables $out $dest} output]
    return [list $status $output $dest]
}

proc rows {path} {
    lsearch -all -inline -not -glob [split [string trimright [slurp $path] \n] \n] #*
}

test plan-size "every sweep asks for its points" -body {
    set counts {}
    foreach call [plan] {
        dict incr counts [dict get $call sweep] \
            [expr {[llength [dict get $call corners]] * [llength [dict get $call values]]}]
    }
    set counts
} -result {fmax_vdd 42 fmax_bias 15 power_fin 12 duty_load 28 body_current 15}

test refused-past-limit "a point just past a body-pin limit is not asked for" -body {
    set call [invocation fmax_bias x fmax tt {vdd 0.8 cload 1e-14} vfbb {0.3 0.4 0.41}]
    dict get $call values
} -result {0.3 0.4}

test refused-vpb "VDD - VPB just past 0.4 V with VNB above VPB is refused, at the limit it is not" -body {
    list [refused 1.2 0.0 0.8] [refused 1.2 0.0 0.799] [refused 0.8 0.4 0.399] [refused 0.8 0.4 0.4]
} -result {0 1 1 0}

test refused-all "a call left with no value is dropped" -body {
    invocation fmax_bias x fmax tt {vdd 0.8 cload 1e-14} vfbb {0.5 0.6}
} -result {}

test body-pins "the low-power pins follow the deck off the nominal supply" -body {
    list [body 0.7 0.4] [body 1.32 0.4] [body 0.8 0.1]
} -result {{0.4 0.4} {0.4 0.92} {0.1 0.7000000000000001}}

test commit-number "a short hash that reads as a number stays as written" -body {
    list [commit_label 58e7691 ""] [commit_label 0123456 ""] [commit_label 58e7691 " M Makefile"]
} -result {58e7691 0123456 58e7691-dirty}

test ordered-both "rows come in the corners' order whatever order they are read in" -body {
    set forward [ordered {{tt 1.0 a} {ss_cold 0.7 b} {tt 0.7 c}} {tt ss_cold} real]
    set backward [ordered {{tt 0.7 c} {ss_cold 0.7 b} {tt 1.0 a}} {tt ss_cold} real]
    list $forward [expr {$forward eq $backward}]
} -result {{{tt 0.7 c} {tt 1.0 a} {ss_cold 0.7 b}} 1}

test good "every table is written with its run named and every point" -body {
    lassign [tabulate [characterised good]] status output dest
    set counts {}
    foreach name {fmax_vdd fmax_bias power_fin duty_load body_current} {
        lappend counts [expr {[llength [rows [file join $dest $name.tsv]]] - 1}]
    }
    set text [slurp [file join $dest fmax_vdd.tsv]]
    list $status $counts [regexp {^# from make characterise at commit c5c2e5b\n} $text] \
        [regexp {# corners tt \(27 C\), ss_cold \(-40 C\), ff_hot \(125 C\)} $text] \
        [lindex [rows [file join $dest fmax_vdd.tsv]] 0] [lindex [rows [file join $dest fmax_vdd.tsv]] 1]
} -result [list 0 {42 15 12 28 15} 1 1 "corner\tmode\tvdd_v\tvnb_v\tvpb_v\tfmax_ghz\tstep_mhz" \
    "tt\tnominal\t0.70\t0.00\t0.70\t4.438\t18"]

test good-lowpower "the low-power rows carry the deck's body pins" -body {
    lassign [tabulate [characterised lowpower]] status output dest
    lsearch -all -inline -regexp [rows [file join $dest fmax_vdd.tsv]] {^tt\tlowpower\t(0\.70|1\.32)\t}
} -result [list "tt\tlowpower\t0.70\t0.40\t0.40\t4.438\t25" "tt\tlowpower\t1.32\t0.40\t0.92\t4.438\t55"]

test good-body "the body-current table gives process and temperature" -body {
    lassign [tabulate [characterised body]] status output dest
    lrange [rows [file join $dest body_current.tsv]] 0 2
} -result [list "process\ttemp_c\tivnb_na\tivpb_na\tibias_ua" "tt\t-40\t0.000108\t2.759e-05\t1.356e-07" \
    "tt\t0\t0.000108\t2.759e-05\t1.356e-07"]

test no-log "a run without its run.log fails" -body {
    lassign [tabulate [characterised no-log {{fmax_vdd nominal_1.08 ss_cold 1.08} nolog}]] status output
    list $status [regexp {nominal_1\.08/spec/fmax/ss_cold_1\.08/run\.log is missing} $output]
} -result {1 1}

test no-figure "a search whose top still divides prints no fmax and fails" -body {
    lassign [tabulate [characterised top {{fmax_vdd lowpower_1.32 ff_hot 1.32} fmax_top_divides.log}]] status output
    list $status [regexp {ff_hot_1\.32/run\.log prints no fmax_ghz} $output]
} -result {1 1}

test refused-log "a run that the deck refused prints no figure and fails" -body {
    lassign [tabulate [characterised refused {{body_current lowpower ff_hot 125} bias_refused.log}]] status output
    list $status [regexp {prints no ivnb_na} $output]
} -result {1 1}

test garbled "a figure that is no number fails" -body {
    lassign [tabulate [characterised garbled {{fmax_bias vfbb_0.2 tt 0.2} fmax_garbled.log}]] status output
    list $status [regexp {cannot read "fmax_ghz = 4\.43\.75"} $output]
} -result {1 1}

test nan "a figure printed as nan fails" -body {
    lassign [tabulate [characterised nan {{fmax_bias vfbb_0.0 ff_hot 0.0} fmax_nan.log}]] status output
    list $status [regexp {cannot read "fmax_ghz = nan"} $output]
} -result {1 1}

test twice "a figure printed twice fails" -body {
    lassign [tabulate [characterised twice {{fmax_vdd nominal_0.70 tt 0.70} fmax_twice.log}]] status output
    list $status [regexp {prints fmax_ghz twice} $output]
} -result {1 1}

test no-duty "a divide run whose duty line holds no value fails" -body {
    lassign [tabulate [characterised no-duty {{duty_load nominal fs 20e-15} divide_no_duty.log}]] status output
    list $status [regexp {fs_20e-15/run\.log prints no duty_pct} $output]
} -result {1 1}

test divides-count "divides other than 0 or 1 fails" -body {
    lassign [tabulate [characterised count {{power_fin lowpower tt 1.5e9} divide_count.log}]] status output
    list $status [regexp {divides = 5\.0+e-01, neither 0 nor 1} $output]
} -result {1 1}

test absent "a point without its run fails" -body {
    lassign [tabulate [characterised absent {{duty_load nominal ff_cold 5e-15} absent}]] status output
    list $status [regexp {duty_load nominal: 27 runs in \S+, not 28} $output]
} -result {1 1}

test wrong-point "a run at a point that was not asked for fails" -body {
    set out [characterised wrong-point]
    set deck [file join $out power_fin nominal spec divide tt_2e9 run.sp]
    spit $deck [string map {.param\ fin=2e9 .param\ fin=2.5e9} [slurp $deck]]
    lassign [tabulate $out] status output
    list $status [regexp {tt_2e9/run\.sp is not one of the points asked for} $output]
} -result {1 1}

test wrong-fixed "a run whose fixed parameter differs fails" -body {
    set out [characterised wrong-fixed]
    set deck [file join $out duty_load nominal spec divide sf_10e-15 run.sp]
    spit $deck [string map {.param\ fin=3e9 .param\ fin=2e9} [slurp $deck]]
    lassign [tabulate $out] status output
    list $status [regexp {sf_10e-15/run\.sp does not set fin to 3e9} $output]
} -result {1 1}

test wrong-process "a run whose deck is not its corner's process fails" -body {
    set out [characterised wrong-process]
    set deck [file join $out duty_load nominal spec divide ss_hot_15e-15 run.sp]
    spit $deck [string map {mos_ss mos_ff} [slurp $deck]]
    lassign [tabulate $out] status output
    list $status [regexp {runs the process ff, not that of ss_hot} $output]
} -result {1 1}

test no-steps "an fmax deck whose step count cannot be read fails" -body {
    set out [characterised no-steps]
    set deck [file join $out fmax_vdd nominal_1.20 spec fmax tt_1.20 run.sp]
    spit $deck [string map {{set steps = 7} {set steps = $count}} [slurp $deck]]
    lassign [tabulate $out] status output
    list $status [regexp {cannot read its count of search steps} $output]
} -result {1 1}

test no-record "a run folder without its record fails" -body {
    set out [characterised no-record]
    file delete [file join $out record.tsv]
    lassign [tabulate $out] status output
    list $status [regexp {record\.tsv is missing} $output]
} -result {1 1}

test garbled-record "a record line that cannot be read fails" -body {
    lassign [tabulate [characterised garbled-record {} record_garbled.tsv]] status output
    list $status [regexp {cannot read "jobs three"} $output]
} -result {1 1}

test usage "a run without a job count fails" -body {
    list [catch {exec tclsh $script run [file join $scratch unused]} output] \
        [regexp {^sweeps: FAIL, usage: sweeps.tcl run OUT JOBS} $output]
} -result {1 1}

# The plot scripts on the committed tables, with a stand-in for the edge table until make
# crossings commits its own. gnuplot comes from tools/deps.sh, so its absence fails.
set plots {fmax_vdd fmax_bias power_fin duty_load body_current edge_limit}
set data [file join $root doc datasheet data]

proc plot {name table png} {
    global root
    catch {exec gnuplot -c [file join $root doc datasheet tspc_div2_$name.gp] $table $png 2>@1} output
    return $output
}

foreach name $plots {
    test plot-$name "the $name plot is a small PNG" -body {
        set table [file join $data $name.tsv]
        if {$name eq "edge_limit" && ![file exists $table]} {
            set table [file join $cases edge_limit.tsv]
        }
        set png [file join $scratch plots tspc_div2_$name.png]
        file mkdir [file dirname $png]
        file delete $png
        set output [plot $name $table $png]
        set file [open $png rb]
        set magic [read $file 8]
        close $file
        list $output [expr {$magic eq "\x89PNG\r\n\x1a\n"}] [expr {[file size $png] < 60000}]
    } -result {{} 1 1}
}

test plot-missing "a plot of a missing table fails" -body {
    set png [file join $scratch plots missing.png]
    file delete $png
    list [catch {exec gnuplot -c [file join $root doc datasheet tspc_div2_fmax_vdd.gp] \
        [file join $scratch none.tsv] $png 2>@1}] [file exists $png]
} -result {1 0}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "sweeps-tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
