# Pin tables against the schematics, and make on a cell folder without one

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases pins]
lappend auto_path [file join $root hantile]
package require hantile

proc case {name} {
    return [file join $::cases $name]
}

# the error's first words, or ok
proc outcome {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "HANTILE"} {
            return "foreign error: $message"
        }
        return "error: $message"
    }
    return ok
}

# reading a table
test read-good "a table reads in its own order" -body {
    lmap row [hantile::read_pins [case good.pins]] {lindex $row 0}
} -result {CLK Q VDD VSS}

test read-fields "each row keeps terminal, direction and use" -body {
    lindex [hantile::read_pins [case good.pins]] 0
} -result {CLK clk input clock}

foreach {name file pattern} {
    garbled   garbled.pins   {*expected name terminal direction use*}
    direction direction.pins {*direction "in"*}
    use       use.pins       {*use "supply"*}
    duplicate duplicate.pins {*listed twice*}
    empty     empty.pins     {*lists no port*}
    name      name.pins      {*not a port name*}
    missing   nothing.pins   {*cannot be read*}
} {
    test read-$name "$file is refused" -body {
        string match $pattern [outcome {hantile::read_pins [case $file]}]
    } -result 1
}

# terminals named twice, and uses against nets
foreach {name file pattern} {
    terminal-twice   terminal_twice.pins  {*:3: port QB names terminal q, which port Q names too*}
    rail-signal      rail_signal.pins     {*port VDD on rail terminal vdd has use signal*}
    rail-clock       rail_clock.pins      {*port CLK on rail terminal vss has use clock*}
    body-signal      body_signal.pins     {*port B on rail terminal body has use signal*}
    signal-ground    signal_ground.pins   {*port VSS on signal terminal q has use ground*}
    signal-bias      signal_bias.pins     {*port NB on signal terminal q has use bias*}
    supply-signal    supply_signal.pins   {*port VDD is named for supply vdd and has use signal*}
    supply-crossed   supply_crossed.pins  {*port VDD is named for supply vdd and names terminal vss of supply vss*}
} {
    test read-$name "$file is refused" -body {
        string match $pattern [outcome {hantile::read_pins [case $file]}]
    } -result 1
}

# a port named for a supply takes that supply's use
foreach {name file pattern} {
    vss-power     supply_vss_power.pins   {*:3: port VSS is named for supply vss and has use power, not ground}
    vdd-ground    supply_vdd_ground.pins  {*:2: port VDD is named for supply vdd and has use ground, not power}
    vnb-power     supply_vnb_power.pins   {*:2: port VNB is named for supply vnb and has use power, not bias}
    vpb-ground    supply_vpb_ground.pins  {*:2: port VPB is named for supply vpb and has use ground, not bias}
    nbody-bias    supply_nbody_bias.pins  {*:2: port VSS is named for supply vss and has use bias, not ground}
    two-supplies  supply_two.pins         {*:1: port VDD_VSS is named for supply vss and has use power, not ground}
    vss-terminal  terminal_vss_power.pins {*:2: port GND on terminal vss of supply vss has use power, not ground}
    vnb-terminal  terminal_vnb_ground.pins {*:2: port BODY on terminal well_vnb of supply vnb has use ground, not bias}
} {
    test read-supply-$name "$file is refused" -body {
        string match $pattern [outcome {hantile::read_pins [case $file]}]
    } -result 1
}

test read-supplies "each supply with its own use reads, in any case and on a rail of no supply" -body {
    lmap row [hantile::read_pins [case supplies.pins]] {list [lindex $row 0] [lindex $row 3]}
} -result {{vnb bias} {Vpb bias} {VSS ground} {VDD power}}

test supply-lists "every supply has a use, and that use is a rail use" -body {
    list [expr {[dict keys $hantile::pintable::supplyUses] eq $hantile::pintable::supplies}] \
        [lmap use [dict values $hantile::pintable::supplyUses] {expr {$use in $hantile::pintable::railUses}}]
} -result {1 {1 1 1 1}}

# the old pin call
test old-call-gone "hantile::pins, the old pin call, is gone" -body {
    info procs ::hantile::pins
} -result {}

test old-call-cells "no layout script calls hantile::pins" -body {
    set callers {}
    foreach script [glob -directory [file join $root cells] */*.tcl] {
        set channel [open $script]
        if {[regexp {\mhantile::pins\M} [read $channel]]} {
            lappend callers [file tail $script]
        }
        close $channel
    }
    set callers
} -result {}

# reading a schematic
test subckt-good "ports of the named .subckt" -body {
    hantile::subckt_ports [case good.spice] cellx
} -result {CLK Q VDD VSS}

test subckt-continued "a continuation line joins, parameters drop" -body {
    hantile::subckt_ports [case continued.spice] cellx
} -result {CLK Q VDD VSS}

test subckt-other "another cell's .subckt is not taken" -body {
    string match {*no .subckt cellx*} [outcome {hantile::subckt_ports [case other.spice] cellx}]
} -result 1

test subckt-missing "a missing schematic fails" -body {
    string match {*cannot be read*} [outcome {hantile::subckt_ports [case nothing.spice] cellx}]
} -result 1

# table against schematic
test match-good "equal lists agree" -body {
    hantile::port_mismatch [hantile::read_pins [case good.pins]] [hantile::subckt_ports [case good.spice] cellx]
} -result {}

test match-swapped "two ports swapped disagree" -body {
    expr {[hantile::port_mismatch [hantile::read_pins [case good.pins]] \
        [hantile::subckt_ports [case swapped.spice] cellx]] ne ""}
} -result 1

test match-extra "one port more in the schematic disagrees" -body {
    expr {[hantile::port_mismatch [hantile::read_pins [case good.pins]] \
        [hantile::subckt_ports [case extra.spice] cellx]] ne ""}
} -result 1

test match-fewer "one port fewer in the schematic disagrees" -body {
    set rows [hantile::read_pins [case good.pins]]
    expr {[hantile::port_mismatch $rows {CLK Q VDD}] ne ""}
} -result 1

# placing, refused before anything is labelled
test place-terminal "a port whose terminal the cell lacks fails" -body {
    set terminals [dict create clk {metal1 0 0 1 1} q {metal1 0 0 1 1} vdd {metal1 0 0 1 1}]
    string match {*port VSS names terminal "vss"*} [outcome {hantile::place_pins $terminals [case good.pins]}]
} -result 1

test place-terminal-twice "a terminal that two ports name fails before any label" -body {
    set terminals [dict create clk {metal1 0 0 1 1} q {metal1 2 0 3 1}]
    string match {*port QB names terminal q, which port Q names too*} \
        [outcome {hantile::place_pins $terminals [case terminal_twice.pins]}]
} -result 1

test place-alias "two ports on terminals of one box fail" -body {
    set terminals [dict create vnb {metal1 0 0 1 1} well_body {metal1 0 0 1 1} vpb {metal1 2 0 3 1}]
    string match {*port VPB names terminal well_body, the same box as terminal vnb of port VNB*} \
        [outcome {hantile::place_pins $terminals [case alias.pins]}]
} -result 1

test place-none "no table and no cell being built fails" -body {
    string match {*no pin table given*} [outcome {hantile::place_pins {}}]
} -result 1

# every cell of the project
foreach dir [lsort [glob -directory [file join $root cells] -type d *]] {
    set cell [file tail $dir]
    if {![file exists [file join $dir $cell.tcl]]} {
        continue
    }
    test cell-$cell "the pin table of $cell holds its .subckt line" -body {
        set rows [hantile::read_pins [file join $dir $cell.pins]]
        hantile::port_mismatch $rows [hantile::subckt_ports [file join $dir $cell.spice] $cell]
    } -result {}
}

# make on a scratch tree of the Makefile and one cell folder
set tree [makeDirectory pins_make_tree]
file delete -force $tree
file mkdir $tree/cells $tree/checks
foreach path {Makefile checks/checks.mk checks/own.mk} {
    file copy [file join $root $path] [file join $tree $path]
}
file copy [case lone] $tree/cells/lone

# exit status and output
proc make_tree {args} {
    global tree env
    set saved [array get env MAKEFLAGS]
    unset -nocomplain env(MAKEFLAGS) env(MAKELEVEL) env(MFLAGS)
    set failed [catch {exec make -C $tree --no-print-directory {*}$args 2>@1} output]
    array set env $saved
    return [list $failed $output]
}

test make-pins-given "with its pin table the cell goes to its Magic run" -body {
    lassign [make_tree -n build/gds/lone.gds] status output
    list $status [regexp -line {hantile/build\.tcl} $output]
} -result {0 1}

foreach target {build/gds/lone.gds gds} {
    test make-pins-missing-[file tail $target] "make $target names the pin table that the cell folder lacks" -setup {
        file delete $tree/cells/lone/lone.pins
    } -body {
        lassign [make_tree $target] status output
        list $status [regexp -line {^gds: cells/lone/lone\.pins is missing, the pin table that cells/lone/lone\.tcl labels its ports from\M} $output] \
            [regexp {No rule to make target} $output]
    } -cleanup {
        file copy [case lone/lone.pins] $tree/cells/lone/lone.pins
    } -result {1 1 0}
}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "pins: $passed passed, $failed failed"
exit [expr {$failed > 0}]
