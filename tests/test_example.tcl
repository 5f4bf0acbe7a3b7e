# The README's Magic example, run as written under Magic in a temporary folder

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases docs example]
set placeholder /path/to/hantile/hantile

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the indented block after the line that opens the example
proc example_block {text} {
    set opening "In Magic, after the kit's magicrc:\n"
    set start [string first $opening $text]
    if {$start < 0} {
        error "README.md has no Magic example"
    }
    set block {}
    foreach line [lrange [split [string range $text $start end] \n] 1 end] {
        if {$line eq {} && ![llength $block]} {
            continue
        }
        if {![string match "    *" $line]} {
            break
        }
        lappend block [string range $line 4 end]
    }
    if {![llength $block]} {
        error "the Magic example is empty"
    }
    return [join $block \n]
}

# cell and GDS file of the example
proc example_names {block} {
    global placeholder
    if {![regexp -line {^cellname create (\S+)$} $block - cell]} {
        error "the example names no cell (cellname create)"
    }
    if {![regexp -line {^load (\S+)$} $block - loaded] || $loaded ne $cell} {
        error "the example does not load cell $cell"
    }
    if {![regexp -line {^gds write (\S+)$} $block - gds]} {
        error "the example writes no GDS (gds write)"
    }
    if {[string first $placeholder $block] < 0} {
        error "the example does not take the package from $placeholder"
    }
    if {[file extension $gds] ne ".gds"} {
        append gds .gds
    }
    return [list $cell $gds]
}

# structure names of a GDS file, each with its count of boundaries
proc gds_structures {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    set found [dict create]
    set current {}
    set at 0
    while 1 {
        if {$at + 4 > $size} {
            error "$path: no ENDLIB record before byte $at"
        }
        binary scan $data @${at}Sucu length type
        if {$length < 4 || $at + $length > $size} {
            error "$path: record at byte $at runs past the end"
        }
        switch $type {
            4 {
                return $found
            }
            6 {
                set current [string trimright [string range $data [expr {$at + 4}] [expr {$at + $length - 1}]] \0]
                dict set found $current 0
            }
            7 {
                set current {}
            }
            8 {
                if {$current eq {}} {
                    error "$path: boundary outside a structure at byte $at"
                }
                dict incr found $current
            }
        }
        incr at $length
    }
}

# The example with the package path filled in, under Magic with the kit's
# magicrc. It must run without a complaint and leave its named cell, with
# shapes, as the only structure of its GDS.
proc run_example {readme} {
    global root placeholder
    set block [example_block [slurp $readme]]
    lassign [example_names $block] cell gds
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file readable $rc]} {
        error "cannot read the kit's magicrc $rc"
    }

    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base hantile-example-[pid]-[incr ::runs]]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    try {
        spill [file join $folder example.tcl] [string map [list $placeholder [file join $root hantile]] $block]\n
        spill [file join $folder run.tcl] [join {
            {if {[catch {source example.tcl} problem]} {puts "example failed: $problem"; exit 1}}
            {exit 0}
        } \n]\n
        cd $folder
        set failed [catch {exec magic -dnull -noconsole -rcfile $rc run.tcl < /dev/null 2>@1} log]
        cd $here
        if {$failed} {
            error "the example fails under Magic: [join [lrange [split $log \n] end-3 end] { / }]"
        }
        set start [string first "from command line" $log]
        foreach line [split [string range $log $start end] \n] {
            if {[regexp -nocase {error|warning|must|cannot|couldn't} $line]} {
                error "Magic complains: [string trim $line]"
            }
        }
        set path [file join $folder $gds]
        if {![file exists $path]} {
            error "the example leaves no $gds"
        }
        set structures [gds_structures $path]
        if {[dict keys $structures] ne [list $cell]} {
            error "$gds holds \"[dict keys $structures]\", not cell $cell alone"
        }
        if {![dict get $structures $cell]} {
            error "cell $cell in $gds has no shapes"
        }
    } finally {
        cd $here
        file delete -force $folder
    }
    return $cell
}

proc outcome {readme} {
    set failed [catch {run_example $readme} message]
    return [list $failed $message]
}

# small GDS files
proc record {type datatype {payload {}}} {
    return [binary format SucucuA* [expr {4 + [string length $payload]}] $type $datatype $payload]
}

proc library {names {end 1}} {
    set data [record 0 2 [binary format S 600]]
    append data [record 1 2 [binary format S12 [lrepeat 12 0]]] [record 2 6 "lib\0"]
    foreach name $names {
        if {[string length $name] % 2} {
            append name \0
        }
        append data [record 5 2 [binary format S12 [lrepeat 12 0]]] [record 6 6 $name]
        append data [record 8 0] [record 13 2 [binary format S 1]] [record 14 2 [binary format S 0]]
        append data [record 16 3 [binary format I10 {0 0 0 10 10 10 10 0 0 0}]] [record 17 0]
        append data [record 7 0]
    }
    if {$end} {
        append data [record 4 0]
    }
    return $data
}

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hantile-gds-[pid]]
file mkdir $scratch

foreach {name data result} {
    one       {[library demo]}                        {0 {demo 1}}
    two       {[library {demo other}]}                {0 {demo 1 other 1}}
    odd-name  {[library top]}                         {0 {top 1}}
    no-end    {[library demo 0]}                      {1 *no ENDLIB*}
    truncated {[string range [library demo] 0 end-32]} {1 *runs past the end*}
    empty     {{}}                                    {1 *no ENDLIB*}
} {
    test gds-$name "the GDS reader on $name" -body {
        set path [file join $scratch $name.gds]
        set channel [open $path wb]
        puts -nonewline $channel [subst $data]
        close $channel
        list [catch {gds_structures $path} found] $found
    } -match glob -result $result
}
file delete -force $scratch

# the example's own failures, from small READMEs
foreach {case result} {
    unnamed.md    {1 {the example names no cell (cellname create)}}
    no_gds.md     {1 {the example writes no GDS (gds write)}}
    no_example.md {1 {README.md has no Magic example}}
    other_path.md {1 {the example does not take the package from /path/to/hantile/hantile}}
    no_width.md   {1 {the example fails under Magic: *hantile::mos_array: w is required*}}
} {
    test example-case-[file rootname $case] "$case fails with its reason" -body {
        outcome [file join $cases $case]
    } -match glob -result $result
}

test example-no-kit "without PDK_ROOT the example cannot run, which fails" -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        outcome [file join $root README.md]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -result {1 {PDK_ROOT is not set}}

test example-readme "the README's example writes its named cell to its GDS" -body {
    outcome [file join $root README.md]
} -result {0 demo}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "example-tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
