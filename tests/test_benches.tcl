# Benches of tspc_div2 and the primitives: their searches, refusals and clock checks, on a
# stand-in divider under plain ngspice, and two searches through signoff sim on the schematic

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests files.tcl]
set cases [file join $root tests cases benches]
set scratch [file join $root build test benches]

# a bench deck with its title and .end taken off
proc body {deck} {
    set lines [lrange [split [string trimright [slurp $deck]] \n] 1 end]
    if {[string tolower [string trim [lindex $lines end]]] ne ".end"} {
        error "$deck does not end with .end"
    }
    join [lrange $lines 0 end-1] \n
}

# Runs a bench under ngspice with a stand-in for its cell, the parameters given last as
# signoff gives them. Returns what ngspice printed.
proc stub_run {name deck stand_in args} {
    global scratch
    set folder [file join $scratch stub $name]
    file delete -force $folder
    set text "* bench test $name\n[slurp $stand_in]\n[body $deck]\n"
    foreach pair $args {
        append text ".param $pair\n"
    }
    append text ".end\n"
    spit [file join $folder run.sp] $text
    set here [pwd]
    cd $folder
    catch {exec ngspice -b run.sp 2>@1} output
    cd $here
    return $output
}

# the deck of a bench, or a copy of it with a deliberate test bug from tests/faults applied
proc deck {bench {patch {}}} {
    global root scratch
    if {$patch eq ""} {
        return [file join $root benches $bench.sp]
    }
    set copy [file join $scratch patched [file rootname $patch]]
    file delete -force $copy
    file mkdir [file join $copy benches]
    file copy [file join $root benches $bench.sp] [file join $copy benches]
    exec patch -d $copy -p1 -s -i [file join $root tests faults $patch]
    return [file join $copy benches $bench.sp]
}

proc divider {name bench args} {
    global cases
    stub_run $name [deck $bench] [file join $cases stub_div2.spice] {*}$args
}

# a printed figure's value, or {} when it is not printed
proc figure {output name} {
    if {[regexp -line -- "^$name = (\\S+)\$" $output -> value]} {
        return [expr {double($value)}]
    }
    return {}
}

proc printed {output names} {
    lmap name $names {expr {[figure $output $name] ne {}}}
}

# fmin: bisection, then the list above its result

test fmin-no-window "a divider that fails nowhere has fmin at the bottom, 1 MHz" -body {
    set output [divider fmin-none fmin vdd=0.8 vfbb=0.4]
    list [figure $output fmin_mhz] [printed $output window_mhz]
} -result {1.0 0}

test fmin-boundary "a failure below the bisection's result is the boundary, and the list above it passes" -body {
    set output [divider fmin-boundary fmin wlo=0.5e6 whi=2.5e6]
    list [expr {abs([figure $output fmin_mhz] - 2.5483) < 0.001}] [printed $output window_mhz]
} -result {1 0}

test fmin-window "a window above the boundary is found by the list and sets fmin" -body {
    set output [divider fmin-window fmin wlo=14e6 whi=16e6]
    list [figure $output fmin_mhz] [figure $output window_mhz] [regexp {list fails up to 15000000 Hz} $output]
} -result {20.0 15.0 1}

test fmin-window-at-limit "a window at 20 MHz gives fmin past the 20 MHz limit" -body {
    set output [divider fmin-window-20 fmin wlo=19e6 whi=21e6]
    list [figure $output fmin_mhz] [figure $output window_mhz]
} -result {30.0 20.0}

test fmin-window-below-limit "a window just below 20 MHz still reports the list frequency above it" -body {
    set output [divider fmin-window-15 fmin wlo=14.9e6 whi=15.1e6]
    list [figure $output fmin_mhz] [figure $output window_mhz]
} -result {20.0 15.0}

test fmin-two-windows "of two windows the higher sets fmin" -body {
    set output [divider fmin-two fmin wlo=4e6 whi=6e6 wlo2=29e6 whi2=31e6]
    list [figure $output fmin_mhz] [figure $output window_mhz]
} -result {50.0 30.0}

test fmin-two-windows-swapped "of two windows the higher sets fmin, given in the other order" -body {
    set output [divider fmin-two-swapped fmin wlo=29e6 whi=31e6 wlo2=4e6 whi2=6e6]
    list [figure $output fmin_mhz] [figure $output window_mhz]
} -result {50.0 30.0}

test fmin-window-top "a window just below the top of the range sets fmin at the top" -body {
    set output [divider fmin-top-window fmin wlo=69e6 whi=71e6]
    list [figure $output fmin_mhz] [figure $output window_mhz]
} -result {100.0 70.0}

test fmin-top-fails-stand-in "a divider that fails at 100 MHz gives no figure" -body {
    set output [divider fmin-top fmin wlo=99e6 whi=101e6]
    list [printed $output {fmin_mhz window_mhz}] [regexp {no division at the top of the range} $output]
} -result {{0 0} 1}

# divide: clock-to-Q from the clock edge that caused the Q edge

foreach {name delay} {within 200e-12 past-one-period 400e-12 past-two-periods 700e-12} {
    test tcq-$name "clock-to-Q follows a delay of [expr {$delay * 1e12}] ps at 3 GHz" -body {
        set output [divider tcq-$name divide qdelay=$delay]
        set tcq [figure $output tcq_ps]
        list [figure $output divides] [expr {abs($tcq - 1e12 * $delay - 28.8) < 2}]
    } -result {1.0 1}
}

test tcq-no-division "no clock-to-Q is printed when the cell does not divide" -body {
    set output [divider tcq-none divide wlo=1e9 whi=4e9]
    list [figure $output divides] [printed $output tcq_ps]
} -result {0.0 0}

# edge: the clock as applied

test edge-triangle "a triangle clock is applied with 20 ns edges and judged" -body {
    set output [divider edge-triangle edge]
    list [figure $output divides] [figure $output rise_ns] [figure $output fall_ns]
} -result {1.0 20.0 20.0}

test edge-slow-rise "a slow rise with a fast fall is applied as asked" -body {
    set output [divider edge-slow-rise edge rise=20e-9 fall=24e-12]
    list [figure $output divides] [figure $output rise_ns] [figure $output fall_ns]
} -result {1.0 20.0 0.024}

test edge-slow-fall "a fast rise with a slow fall is applied as asked" -body {
    set output [divider edge-slow-fall edge rise=24e-12 fall=20e-9]
    list [figure $output divides] [figure $output rise_ns] [figure $output fall_ns]
} -result {1.0 0.024 20.0}

test edge-judged "a divider that fails with slow edges is judged not to divide" -body {
    figure [divider edge-fails edge elim=10e-9] divides
} -result 0.0

test edge-zero-width "a pulse source whose width comes out at zero fails the applied-edge check" -body {
    set output [stub_run edge-zero-width [deck edge edge_zero_width.patch] [file join $cases stub_div2.spice]]
    list [printed $output divides] [regexp {applied edges are off the nominal} $output] \
        [expr {[figure $output fall_ns] < 1}]
} -result {0 1 1}

test edge-too-slow "edges just past one period are refused with no figure" -body {
    set output [divider edge-too-slow edge rise=20.1e-9]
    list [printed $output {divides rise_ns fall_ns}] [regexp {do not fit one period} $output]
} -result {{0 0 0} 1}

# edge_limit: the search of make crossings

test edge-limit-found "the search ends at the largest dividing edge" -body {
    set output [divider edge-limit edge_limit elim=7.3e-9]
    set found [figure $output edge_ns]
    list [expr {$found > 7.0 && $found <= 7.3}] [printed $output edge_lower_ns]
} -result {1 0}

test edge-limit-top "a top that still divides is printed as a lower bound only" -body {
    set output [divider edge-limit-top edge_limit]
    list [printed $output edge_ns] [figure $output edge_lower_ns]
} -result {0 40.0}

test edge-limit-bottom "a bottom that fails gives no figure" -body {
    set output [divider edge-limit-bottom edge_limit elim=0.5e-9]
    list [printed $output {edge_ns edge_lower_ns}] [regexp {no division at the bottom} $output]
} -result {{0 0} 1}

test edge-limit-too-slow "a top past half the period is refused" -body {
    set output [divider edge-limit-too-slow edge_limit ehi=40.1e-9]
    list [printed $output {edge_ns edge_lower_ns}] [regexp {do not fit one period} $output]
} -result {{0 0} 1}

# body-pin limits: VDD - VPB at most 0.4 V, VNB at most 0.4 V, VNB at most VPB

set past {
    vdd-vpb {vdd=0.8 vnb=0.4 vpb=0.399}
    vnb {vdd=0.8 vnb=0.401 vpb=0.401}
    vnb-vpb {vdd=0.7 vnb=0.35 vpb=0.349}
}
set figures {
    divide {divides duty_pct power_uw idd_avg_ua inb_avg_na ipb_avg_na tcq_ps}
    fmin {fmin_mhz}
    fmax {fmax_ghz}
    bias {ivnb_na ivpb_na ibias_ua}
    edge {divides rise_ns fall_ns}
    edge_limit {edge_ns edge_lower_ns}
    mode {divides ivnb_peak_ua ivpb_peak_ua}
    tcq {late_ps}
}
foreach {bench names} $figures {
    foreach {limit point} $past {
        test limits-$bench-$limit "$bench refuses a point just past the $limit limit" -body {
            set output [divider limits-$bench-$limit $bench {*}$point]
            list [lsort -unique [printed $output $names]] [regexp {outside the port limits} $output]
        } -result {0 1}
    }
}

foreach {limit point} $past {
    test limits-mode-lowpower-$limit "mode refuses a low-power point just past the $limit limit" -body {
        set pairs [lmap pair $point {string map {vdd= vdd_lp= vnb= vnb_lp= vpb= vpb_lp=} $pair}]
        set output [divider limits-mode-lp-$limit mode {*}$pairs]
        list [lsort -unique [printed $output {divides ivnb_peak_ua ivpb_peak_ua}]] [regexp {outside the port limits} $output]
    } -result {0 1}
}

test limits-on-the-limits "the low-power point, on all three limits, is run" -body {
    set output [divider limits-inside bias vdd=0.8 vnb=0.4 vpb=0.4]
    list [printed $output {ivnb_na ivpb_na ibias_ua}] [regexp {outside the port limits} $output]
} -result {{1 1 1} 0}

test limits-offnominal "off the nominal supply VPB follows the larger of VNB and VDD - 0.4 V" -body {
    set output [divider limits-072 bias vdd=0.72 vfbb=0.4]
    list [regexp {outside the port limits} $output] [printed $output ibias_ua]
} -result {0 1}

# The primitives' benches: a stand-in with the cell's ports and nothing between them
proc primitive {name bench cell args} {
    global root scratch
    set ports [join [lrange [regexp -inline -all {\S+} [lindex [regexp -inline -line -nocase \
        "^\\.subckt $cell .*\$" [slurp [file join $root cells $cell $cell.spice]]] 0]] 2 end]]
    set stand_in [file join $scratch stub $cell.spice]
    spit $stand_in ".subckt $cell $ports\n.ends\n"
    stub_run $name [deck $bench] $stand_in {*}$args
}

foreach {bench cell names} {
    inv prim_inv_1x {vm_v tphl_ps tplh_ps}
    tspc1 prim_tspc1_1x tcq_ps
    tspc2 prim_tspc2_1x tcq_ps
    tspc3 prim_tspc3_1x tcq_ps
} {
    foreach {limit point} $past {
        test limits-$bench-$limit "$bench refuses a point just past the $limit limit" -body {
            set output [primitive limits-$bench-$limit $bench $cell {*}$point]
            list [lsort -unique [printed $output $names]] [regexp {outside the port limits} $output]
        } -result {0 1}
    }
}

# The time-step guard. At ff and 125 C in the low-power mode the frozen schematic does not divide
# 9.05 MHz: Q toggles on every input edge (32 rises in 32 cycles) with the bench's own step and
# with a half and a quarter of it, and a 3200th or a 6400th of the period at the default chgtol
# give 19 and 32 rises. With the default chgtol the step is a 200th of the period, and the leaking
# nodes then hold long enough for the bench to call it a division.
proc step_guard {name deck} {
    global root
    set folder [file join $root build test benches $name]

    # signoff takes the configuration's paths from the folder it runs in
    set here [pwd]
    cd $root
    set failed [catch {exec signoff sim tests/cases/benches/step_guard.toml divide -D deck=$deck \
        --schematic --corner ff_hot -j 1 --out $folder --at vdd=0.8 --at vfbb=0.4 --at fin=9.05e6 \
        --at cload=1e-14 2>@1} output]
    cd $here
    if {$failed || ![regexp -- {divide ff_hot [^:]*: .*\mdivides=([0-9.]+)\M} $output -> divides]} {
        return "no verdict: $output"
    }
    return [expr {$divides == 0 ? "holds" : "divides at 9.05 MHz"}]
}

test step-guard "the divide bench at its own step does not let the frozen schematic divide at 9.05 MHz" -body {
    step_guard guard [deck divide]
} -result holds

test step-guard-coarse "the guard fails on a copy of the divide bench whose step is coarsened to a 200th of the period" -body {
    step_guard guard-coarse [deck divide coarse_step.patch]
} -result {divides at 9.05 MHz}

# through signoff sim, on the schematic at tt

proc sim {bench args} {
    global root
    set folder [file join $root build test benches $bench]
    set options {}
    foreach at $args {
        lappend options --at $at
    }
    file delete -force $folder
    set here [pwd]
    cd $root
    catch {exec signoff sim signoff/hantile.toml $bench --schematic --corner tt --out $folder \
        {*}$options 2>@1} output
    cd $here
    set logs {}
    foreach log [lsort [glob -nocomplain [file join $folder spec $bench * run.log]]] {
        append logs [slurp $log]
    }
    return [list $output $logs]
}

proc figures {output name} {
    regexp -all -- "\\m$name=\[-0-9.eE+\]+" $output
}

test fmax-top-divides "an fmax range whose top still divides gives no figure" -body {
    lassign [sim fmax fhi=2e9] output logs
    list [figures $output fmax_ghz] [regexp -all {the top of the range 2E\+09 Hz still divides} $logs]
} -result {0 2}

test fmin-top-fails "an fmin search whose top does not divide gives no figure" -body {
    lassign [sim fmin cload=1e-9] output logs
    list [figures $output fmin_mhz] [regexp -all {no division at the top of the range} $logs]
} -result {0 2}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "benches-tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
