# char/sweeps.tcl writing its tables from run folders made here, and the plot scripts

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests files.tcl]
set cases [file join $root tests cases sweeps]
set scratch [file join $root build test sweeps]
set script [file join $root char sweeps.tcl]

# sweeps.tcl brings the readers' slurp, which takes the place of the tests' own
set sweepsLibrary 1
source $script

proc case {name} {
    global cases
    slurp [file join $cases $name]
}

# the corners of char/crossings.toml as process, temperature and capacitor section
set corners {
    tt {tt 27 typ} ss_hot {ss 125 wcs} ss_cold {ss -40 bcs} ff_hot {ff 125 bcs} ff_cold {ff -40 wcs}
    sf {sf 27 typ} fs {fs 27 typ}
}

# A run folder as signoff sim leaves it, every point of every call with a good log, then
# changed by the overrides: {sweep folder corner value} to a log case, or to "nolog" or
# "absent". The Circuit, Reset and analysis lines of a log are those of its own deck, and a
# case without them gets them ahead of its text.
proc characterised {name {overrides {}} {record record.tsv}} {
    global scratch corners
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
                lassign [dict get $corners $corner] process temp cap
                set params {}
                dict for {key number} $point {
                    if {$key eq "temp"} {
                        set temp $number
                    } else {
                        append params ".param $key=$number\n"
                    }
                }
                set title "* run at $process, [dict get $point vdd] V, $temp C"
                if {$cap ne "typ"} {
                    append title ", cap $cap"
                }
                set template [expr {$bench eq "fmax" ? "deck_fmax.sp" : "deck.sp"}]
                set deck [string map [list @TITLE@ $title @PROCESS@ $process @CAP@ $cap @TEMP@ $temp \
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
                set circuit [string tolower $title]
                set analysis "Doing analysis at TEMP = [format %f $temp] and TNOM = 27.000000"
                if {![regsub -all -line {^Circuit:.*$} $log "Circuit: $circuit" log]} {
                    set log "\nCircuit: $circuit\n\n$analysis\n\n$log"
                }
                regsub -all -line {^Reset re-loads circuit .*$} $log "Reset re-loads circuit $circuit" log
                regsub -all -line {^Doing analysis at TEMP.*$} $log $analysis log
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
    list $status [regexp {ss_hot_15e-15/run\.sp sets the process ff, and ss_hot at cload 15e-15 asks for ss} $output]
} -result {1 1}

test no-steps "an fmax deck whose step count cannot be read fails" -body {
    set out [characterised no-steps]
    set deck [file join $out fmax_vdd nominal_1.20 spec fmax tt_1.20 run.sp]
    spit $deck [string map {{set steps = 7} {set steps = $count}} [slurp $deck]]
    lassign [tabulate $out] status output
    list $status [regexp {cannot read its count of search steps} $output]
} -result {1 1}

# a good run folder with one file of one run changed by string map
proc edited {name sweep folder run file map} {
    set out [characterised $name]
    set bench [dict get {fmax_vdd fmax fmax_bias fmax power_fin divide duty_load divide body_current bias} $sweep]
    set path [file join $out $sweep $folder spec $bench $run $file]
    set text [slurp $path]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "$path holds none of $map"
    }
    spit $path $changed
    return $out
}

# a script run in a tclsh of its own with char/sweeps.tcl sourced, since fail exits
proc isolated {body} {
    global script scratch
    set path [file join $scratch isolated.tcl]
    spit $path "set sweepsLibrary 1\nsource [list $script]\n$body\n"
    set status [catch {exec tclsh $path} output]
    list $status [regsub {\nchild process exited abnormally$} $output {}]
}

# Each run against its corner and point: process, supply, temperature and capacitors, in the
# deck and in the log
test swapped-corners "ss_hot and ss_cold runs swapped between their duty_load folders fail" -body {
    set out [characterised swapped-corners]
    set folder [file join $out duty_load nominal spec divide]
    file rename [file join $folder ss_hot_5e-15] [file join $folder swap]
    file rename [file join $folder ss_cold_5e-15] [file join $folder ss_hot_5e-15]
    file rename [file join $folder swap] [file join $folder ss_cold_5e-15]
    lassign [tabulate $out] status output
    list $status [regexp {ss_cold_5e-15/run\.sp sets the temperature 125 C, and ss_cold at cload 5e-15 asks for -40 C} \
        $output]
} -result {1 1}

test deck-temperature "a deck just off its corner's temperature fails" -body {
    lassign [tabulate [edited deck-temperature duty_load nominal ss_hot_15e-15 run.sp {{.temp 125} {.temp 125.001}}]] \
        status output
    list $status [regexp {ss_hot_15e-15/run\.sp sets the temperature 125\.001 C, and ss_hot at cload 15e-15 asks for 125 C} \
        $output]
} -result {1 1}

test deck-temperature-written "a deck temperature written with a decimal point passes" -body {
    lassign [tabulate [edited deck-temperature-written duty_load nominal ff_cold_20e-15 run.sp \
        {{.temp -40} {.temp -40.0}}]] status output
    set status
} -result 0

test deck-swept-temperature "a body-current deck at its corner's temperature, not its point's, fails" -body {
    lassign [tabulate [edited deck-swept-temperature body_current lowpower tt_85 run.sp {{.temp 85} {.temp 27}}]] \
        status output
    list $status [regexp {tt_85/run\.sp is not one of the points asked for} $output]
} -result {1 1}

test deck-cap "a deck with the other capacitor section fails" -body {
    lassign [tabulate [edited deck-cap duty_load nominal ss_hot_10e-15 run.sp {cap_wcs cap_bcs}]] status output
    list $status [regexp {ss_hot_10e-15/run\.sp sets the capacitor section bcs, and ss_hot at cload 10e-15 asks for wcs} \
        $output]
} -result {1 1}

test deck-no-cap "a deck that loads no capacitor section fails" -body {
    lassign [tabulate [edited deck-no-cap duty_load nominal tt_5e-15 run.sp {{.lib models/cornerCAP.lib cap_typ} {}}]] \
        status output
    list $status [regexp {tt_5e-15/run\.sp names no cap} $output]
} -result {1 1}

test deck-twice "a deck that sets its temperature twice fails" -body {
    lassign [tabulate [edited deck-twice duty_load nominal tt_5e-15 run.sp {{.temp 27} ".temp 27\n.temp 125"}]] \
        status output
    list $status [regexp {tt_5e-15/run\.sp sets its temp twice} $output]
} -result {1 1}

test deck-unread "a line ahead of the cells that cannot be read fails" -body {
    lassign [tabulate [edited deck-unread duty_load nominal tt_5e-15 run.sp {{.temp 27} {.temp 27 ; hot}}]] \
        status output
    list $status [regexp {tt_5e-15/run\.sp: cannot read "\.temp 27 ; hot"} $output]
} -result {1 1}

test deck-no-vdd "a deck that sets no supply fails" -body {
    lassign [tabulate [edited deck-no-vdd body_current lowpower ff_hot_85 run.sp {{.param vdd=0.8} {}}]] status output
    list $status [regexp {ff_hot_85/run\.sp does not set vdd to 0\.8} $output]
} -result {1 1}

test deck-supply "a deck off the supply of its sweep fails" -body {
    lassign [tabulate [edited deck-supply duty_load nominal fs_5e-15 run.sp {{.param vdd=1.2} {.param vdd=1.32}}]] \
        status output
    list $status [regexp {fs_5e-15/run\.sp does not set vdd to 1\.2} $output]
} -result {1 1}

test log-temperature "a log whose Circuit line names another temperature fails" -body {
    lassign [tabulate [edited log-temperature duty_load nominal ss_hot_10e-15 run.log {{125 c} {-40 c}}]] status output
    list $status [string match {*ss_hot_10e-15/run.log names the temperature -40 C in "Circuit: \* run at ss, 1.2 v,\
        -40 c, cap wcs", and ss_hot at cload 10e-15 asks for 125 C*} $output]
} -result {1 1}

test log-supply "a log whose Circuit line names another supply fails" -body {
    lassign [tabulate [edited log-supply duty_load nominal ss_hot_10e-15 run.log {{1.2 v} {1.08 v}}]] status output
    list $status [string match {*ss_hot_10e-15/run.log names the supply 1.08 V in "Circuit: \* run at ss, 1.08 v,\
        125 c, cap wcs", and ss_hot at cload 10e-15 asks for 1.2 V*} $output]
} -result {1 1}

test log-process "a log whose Circuit line names another process fails" -body {
    lassign [tabulate [edited log-process duty_load nominal ss_hot_10e-15 run.log {{run at ss} {run at ff}}]] \
        status output
    list $status [regexp {ss_hot_10e-15/run\.log names the process ff in .*, and ss_hot at cload 10e-15 asks for ss} \
        $output]
} -result {1 1}

test log-cap "a log whose Circuit line names the other capacitor section fails" -body {
    lassign [tabulate [edited log-cap duty_load nominal ss_hot_10e-15 run.log {{cap wcs} {cap bcs}}]] status output
    list $status [regexp {run\.log names the capacitor section bcs in .*, and ss_hot at cload 10e-15 asks for wcs} \
        $output]
} -result {1 1}

test log-cap-typ "a log of typical capacitors at a corner of worst ones fails, and the other way round" -body {
    lassign [tabulate [edited log-cap-typ duty_load nominal ss_hot_10e-15 run.log {{, cap wcs} {}}]] status first
    lassign [tabulate [edited log-cap-wcs duty_load nominal tt_10e-15 run.log {{27 c} {27 c, cap wcs}}]] other second
    list $status [regexp {names the capacitor section typ in .*, and ss_hot at cload 10e-15 asks for wcs} $first] \
        $other [regexp {names the capacitor section wcs in .*, and tt at cload 10e-15 asks for typ} $second]
} -result {1 1 1 1}

test log-analysis "a log that simulated at another temperature fails" -body {
    lassign [tabulate [edited log-analysis duty_load nominal ss_hot_10e-15 run.log {{TEMP = 125.000000} {TEMP = -40.000000}}]] \
        status output
    list $status [regexp {ss_hot_10e-15/run\.log simulates at the temperature -40\.000000 C in .*, and ss_hot at cload\
        10e-15 asks for 125 C} $output]
} -result {1 1}

test log-reset "an fmax log whose later reload names another temperature fails" -body {
    set out [characterised log-reset]
    set log [file join $out fmax_vdd nominal_1.20 spec fmax ff_hot_1.20 run.log]
    set text [slurp $log]
    set at [string last "Reset re-loads circuit" $text]
    spit $log [string range $text 0 $at-1][string map {{125 c} {27 c}} [string range $text $at end]]
    lassign [tabulate $out] status output
    list $status [regexp {ff_hot_1\.20/run\.log names the temperature 27 C in "Reset re-loads circuit} $output]
} -result {1 1}

test log-no-circuit "a log without its Circuit line fails" -body {
    lassign [tabulate [edited log-no-circuit duty_load nominal sf_15e-15 run.log {{Circuit: * run at sf, 1.2 v, 27 c} {}}]] \
        status output
    list $status [regexp {sf_15e-15/run\.log holds no Circuit line} $output]
} -result {1 1}

test log-no-analysis "a log without an analysis fails" -body {
    lassign [tabulate [edited log-no-analysis duty_load nominal sf_15e-15 run.log \
        {{Doing analysis at TEMP = 27.000000 and TNOM = 27.000000} {}}]] status output
    list $status [regexp {sf_15e-15/run\.log holds no analysis} $output]
} -result {1 1}

test log-garbled-circuit "a Circuit line that cannot be read fails" -body {
    lassign [tabulate [edited log-garbled-circuit duty_load nominal ss_hot_10e-15 run.log {{125 c} {hot c}}]] \
        status output
    list $status [regexp {cannot read "Circuit: \* run at ss, 1\.2 v, hot c, cap wcs"} $output]
} -result {1 1}

test run-conditions "a run must be at its corner, less what its sweep sets" -body {
    set table [corner_table $config]
    set duty {fixed {vdd 1.2 vfbb 0.0 fin 3e9} swept cload}
    set body {fixed {vdd 0.8 vfbb 0.4 cload 1e-14} swept temp}
    set open {fixed {vfbb 0.0 fin 3e9} swept cload}
    list [expected $table $duty ss_hot 5e-15] [expected $table $body ss_hot -40] [expected $table $open ff_cold 5e-15] \
        [dict get $table tt cap]
} -result {{process ss vdd 1.2 temp 125 cap wcs} {process ss vdd 0.8 temp -40 cap wcs} {process ff vdd 1.2 temp -40 cap wcs} typ}

test corners-unknown "a corner that the configuration does not define fails" -body {
    isolated {expected [corner_table $config] {fixed {vdd 1.2} swept cload} tt_hot 5e-15}
} -match regexp -result {^1 \{sweeps: FAIL, \S+crossings\.toml defines no corner tt_hot\}$}

foreach {name problem} {inf {gives tt the temp inf, which is no decimal number} \
        hex {gives tt the vdd 0x1, which is no decimal number} \
        no_temp {gives the corner tt no temp} twice {defines the corner tt twice}} {
    test corners-$name "a configuration whose corners cannot be read fails: $name" -body {
        isolated [list corner_table [file join $cases corners_$name.toml]]
    } -match regexp -result "^1 \\{sweeps: FAIL, \\S+corners_$name\\.toml $problem\\}\$"
}

# Non-finite and foreign numbers in a figure, a deck, a log or the record
test decimal "only finite decimal numbers are read" -body {
    lmap text {1.2 -40 +.5 5. 3e9 1e-999 0 -0.5 1e08 1e999 -1e999 inf nan 0x10 0b1 0o7 010 08 -040 {1.2 } { 1.2} 1_0 {}} {finite $text}
} -result {1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0}

foreach {name sweep folder run line} {
    duty-overflow duty_load nominal tt_10e-15 {duty_pct = 1e999}
    power-hex power_fin nominal tt_1e9 {power_uw = 0x10}
    fmax-inf fmax_bias vfbb_0.1 ss_cold_0.1 {fmax_ghz = inf}
    fmax-binary fmax_bias vfbb_0.1 tt_0.1 {fmax_ghz = 0b100}
} {
    test figure-$name "a figure printed as \"$line\" fails" -body {
        set figure [lindex $line 0]
        set out [characterised figure-$name]
        set bench [expr {$sweep eq "fmax_bias" ? "fmax" : "divide"}]
        set log [file join $out $sweep $folder spec $bench $run run.log]
        spit $log [regsub -line "^$figure = .*\$" [slurp $log] $line]
        lassign [tabulate $out] status output
        list $status [string match "*$run/run.log: cannot read \"$line\"*" $output]
    } -result {1 1}
}

foreach {name from to} {
    hex {.param fin=3e9} {.param fin=0xB2D05E00}
    inf {.param fin=3e9} {.param fin=inf}
    temperature {.temp 27} {.temp 1e999}
} {
    test deck-$name-number "a deck line \"$to\" fails" -body {
        lassign [tabulate [edited deck-$name-number duty_load nominal sf_5e-15 run.sp [list $from $to]]] status output
        list $status [string match "*sf_5e-15/run.sp: cannot read \"$to\"*" $output]
    } -result {1 1}
}

test log-circuit-inf "a Circuit line with a supply of inf fails" -body {
    lassign [tabulate [edited log-circuit-inf duty_load nominal ss_hot_10e-15 run.log {{1.2 v} {inf v}}]] status output
    list $status [regexp {cannot read "Circuit: \* run at ss, inf v, 125 c, cap wcs"} $output]
} -result {1 1}

test log-analysis-overflow "an analysis temperature of 1e999 fails" -body {
    lassign [tabulate [edited log-analysis-overflow duty_load nominal ss_hot_10e-15 run.log \
        {{TEMP = 125.000000} {TEMP = 1e999}}]] status output
    list $status [regexp {cannot read "Doing analysis at TEMP = 1e999 and TNOM} $output]
} -result {1 1}

test record-hex "a record whose time or job count is hexadecimal fails" -body {
    set out [characterised record-seconds]
    set record [file join $out record.tsv]
    spit $record [string map [list "duty_load\tnominal\t12" "duty_load\tnominal\t0x10"] [slurp $record]]
    lassign [tabulate $out] status first
    set out [characterised record-jobs]
    set record [file join $out record.tsv]
    spit $record [string map [list "jobs\t3" "jobs\t0x3"] [slurp $record]]
    lassign [tabulate $out] other second
    list $status [regexp "cannot read \"seconds\tduty_load\tnominal\t0x10\"" $first] \
        $other [regexp "cannot read \"jobs\t0x3\"" $second]
} -result {1 1 1 1}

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
