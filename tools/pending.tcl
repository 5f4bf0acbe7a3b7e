#!/usr/bin/env tclsh
# Fails while a plan: row of signoff/pending stands for something that exists
# usage: tclsh tools/pending.tcl ?project root?

set root [expr {$argc ? [lindex $argv 0] : [file dirname [file dirname [file normalize [info script]]]]}]
set path [file join $root signoff pending]
if {[catch {open $path} file]} {
    puts "pending: cannot read $path"
    puts "pending: 0 passed, 1 failed"
    exit 1
}
set lines [split [read $file] \n]
close $file
set config {}
foreach name {hantile.toml hantile.limits.toml} {
    if {![catch {open [file join $root signoff $name]} file]} {
        append config [read $file] \n
        close $file
    }
}

# where each kind of row would show that its item is built
proc built {root config kind name} {
    switch -- $kind {
        cell    { return [file isdirectory [file join $root cells $name]] }
        bench   { return [file exists [file join $root benches $name.sp]] }
        xcheck  { return [file exists [file join $root xcheck $name.py]] }
        check   { return [file exists [file join $root checks $name.py]] }
        fault   { return [regexp "name\\s*=\\s*\"$name\"" $config] }
        stretch {
            # a stretch row is measured once the bench of its figure exists
            if {![regexp "name\\s*=\\s*\"$name\"\[^\\\[\]*figure\\s*=\\s*\"(\[a-z_0-9\]+)\\." $config - bench]} {
                return -1
            }
            return [file exists [file join $root benches $bench.sp]]
        }
        default { return 0 }
    }
}

set passed 0
set failed 0
set number 0
foreach line $lines {
    incr number
    set line [string trim $line]
    if {$line eq {} || [string index $line 0] eq "#" || [string match hantile:* $line]} {
        continue
    }
    if {![regexp {^plan:([a-z]+):([A-Za-z0-9_]+)\s+(\S+\s+\S+\s+\S+.*)$} $line - kind name reason]} {
        puts "pending: line $number is no row with a reason of three words: $line"
        incr failed
        continue
    }
    if {$kind ni {cell bench xcheck check fault stretch primitive study doc budget case}} {
        puts "pending: line $number has an unknown kind $kind"
        incr failed
        continue
    }
    set state [built $root $config $kind $name]
    if {$state < 0} {
        puts "pending: plan:$kind:$name names no row of the specification"
        incr failed
    } elseif {$state} {
        puts "pending: plan:$kind:$name is built, so its row must go"
        incr failed
    } else {
        incr passed
    }
}
puts "pending: $passed passed, $failed failed"
exit [expr {$failed > 0}]
