# The hantile procedures painting in Magic; run with the kit's magicrc

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root hantile]
package require hantile
drc off
crashbackups stop

set counter 0
proc fresh {} {
    global counter
    incr counter
    cellname create scratch$counter
    load scratch$counter
    box values 0 0 0 0
}

proc extent {} {
    select top cell
    set box [box values]
    select clear
    return $box
}

set empty [apply {{} { fresh; extent }}]

# no partial cell after an error
foreach {name script} {
    mos-gate-length  {hantile::mos_array type nmos w 1.0 l 0.125}
    mos-width        {hantile::mos_array type nmos w 0.145 nf 4 taps {bottom top}}
    mos-garbled      {hantile::mos_array type nmos w 1.0 nf x}
    mos-dummies      {hantile::mos_array type nmos w 1.0 nf 3 dummies 1}
    mos-no-type      {hantile::mos_array w 1.0 nf 2}
    mos-no-width     {hantile::mos_array type pmos nf 2}
    iso-ring         {hantile::iso_well box {0 0 2 2} ring 0.615}
    iso-enclosure    {hantile::iso_well box {0 0 2 2} ring 0.80 space 0.435}
    iso-pnp          {hantile::iso_well box {0 0 2 2} extend {{3.85 0 6.13 4}}}
    iso-missing      {hantile::iso_well}
    tap-narrow       {hantile::tap_strip kind p box {0 0 2 0.295}}
    tap-activ        {hantile::tap_strip kind n box {0 0 0.405 0.3}}
    tap-implant      {hantile::tap_strip kind p box {0 0 0.63 0.3}}
    tap-positional   {hantile::tap_strip p {0 0 2 0.3}}
    guard-space      {hantile::guard_ring kind n box {0 0 2 2} space 0.545}
    row-nodes        {hantile::mos_row gates {a b} nodes {x y}}
    row-width        {hantile::mos_row w {1.0 0.145} gates {a b} nodes {x y z}}
    row-widths       {hantile::mos_row w {1.0 0.15 0.15} gates {a b} nodes {x y z}}
    inverter-width   {hantile::inverter wn 0.145}
    inverter-pmos    {hantile::inverter wp 0.145}
    stage-pmos       {hantile::tspc_stage stage 1 lp 0.125}
    switch-pmos      {hantile::switch kind tg nfp 0}
    stage-length     {hantile::tspc_stage stage 2 ln {0.13 0.125}}
    stage-width      {hantile::tspc_stage stage 2 wn {1.0 0.145}}
    stage-unknown    {hantile::tspc_stage stage 4}
    mim-unit         {hantile::mim_array unit 1.895}
    switch-kind      {hantile::switch kind p}
    via-order        {hantile::via_stack from metal3 to metal2}
    via-cuts         {hantile::via_stack cuts {0 1}}
    via-grid         {hantile::via_stack at {0.0025 0}}
    column-row-gap   {hantile::column_row columns {{a inverter {}} {b inverter {wn 0.5}}} gap 0.205}
} {
    test partial-$name "$script paints nothing" -body {
        fresh
        set failed [catch $script]
        list $failed [expr {[extent] eq $empty}]
    } -result {1 1}
}

# what is painted is what the plan says
foreach {name arguments} {
    nmos {type nmos w 1.0 nf 2 taps bottom}
    pmos {type pmos w 2.0 l 0.5 nf 4 dummies 1 taps {top left}}
    narrow {type nmos w 0.30 l 0.135 nf 2 dummies 1 taps bottom}
    dogbone {type nmos w 0.15 l 0.13 nf 2 dummies 1 taps {bottom left}}
    dogbone-pmos {type pmos w 0.22 nf 3 taps {top right}}
} {
    test drawn-$name "the painted extent is the plan's bbox" -body {
        fresh
        set result [hantile::mos_array {*}$arguments]
        set painted [lmap value [extent] {format %.3f $value}]
        expr {$painted eq [dict get $result bbox]}
    } -result 1
}

test drawn-stage "a stage with a 0.15 um clocked NMOS paints its bbox" -body {
    fresh
    set result [hantile::tspc_stage stage 2 wn {1.0 0.15}]
    set painted [lmap value [extent] {format %.3f $value}]
    expr {$painted eq [dict get $result bbox]}
} -result 1

test drawn-iso "the isolated well paints its bbox" -body {
    fresh
    set result [hantile::iso_well box {0 0 2 1.5}]
    set painted [lmap value [extent] {format %.3f $value}]
    expr {$painted eq [dict get $result bbox]}
} -result 1

test drawn-tap "a lone tap paints its bbox" -body {
    fresh
    set result [hantile::tap_strip kind p box {0 0 0.635 0.3}]
    set painted [lmap value [extent] {format %.3f $value}]
    expr {$painted eq [dict get $result bbox]}
} -result 1

foreach {name arguments} {
    full   {cuts {2 2} at {1.005 -2}}
    m2-m3  {from metal2 to metal3 cuts {3 1}}
} {
    test drawn-via-$name "a via stack paints its bbox" -body {
        fresh
        set result [hantile::via_stack {*}$arguments]
        set painted [lmap value [extent] {format %.3f $value}]
        expr {$painted eq [dict get $result bbox]}
    } -result 1
}

test drawn-column-row "a row of two unequal inverters paints its bbox" -body {
    fresh
    set result [hantile::column_row columns {{narrow inverter {wn 0.30 wp 0.60}} {wide inverter {wn 1.00 wp 3.00 nfn 2 nfp 3}}}]
    set painted [lmap value [extent] {format %.3f $value}]
    expr {$painted eq [dict get $result bbox]}
} -result 1

test drawn-pin "a pin is a port label on its terminal's layer" -body {
    fresh
    set result [hantile::mos_array type nmos w 1.0]
    hantile::pin G [dict get $result terminals gate] 1
    select top cell
    set found [port G index]
    select clear
    set found
} -result 1

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "draw: $passed passed, $failed failed"
exit [expr {$failed > 0}]
