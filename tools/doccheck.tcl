#!/usr/bin/env tclsh
# Stale references in the README's folder table and the design review table, and foreign titles

set root [expr {$argc ? [lindex $argv 0] : [file dirname [file dirname [file normalize [info script]]]]}]

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# folders of the README's Layout table and the names in their rows
proc layout_problems {root text} {
    set problems {}
    set start [string first "\n## Layout\n" $text]
    if {$start < 0} {
        return [list "README.md has no Layout section"]
    }
    set section [string range $text [expr {$start + 11}] end]
    set end [string first "\n## " $section]
    if {$end >= 0} {
        set section [string range $section 0 $end]
    }
    set rows 0
    foreach line [split $section \n] {
        if {![regexp {^\|\s*`([^`]+)`\s*\|(.*)\|\s*$} $line - folder contents]} {
            continue
        }
        incr rows
        set folder [string map {CELL/ {}} $folder]
        if {![file isdirectory [file join $root $folder]]} {
            lappend problems "README.md names the folder $folder, which does not exist"
            continue
        }
        foreach name [regexp -all -inline {`[^`]+`} $contents] {
            set name [string trim $name `]
            if {[string match *CELL* $name]} {
                continue
            }
            set path [expr {[string first / [string trimright $name /]] >= 0 ? $name : [file join $folder $name]}]
            if {![file exists [file join $root $path]]} {
                lappend problems "README.md lists $path under $folder, which does not exist"
            }
        }
    }
    if {!$rows} {
        lappend problems "README.md's Layout section has no folder rows"
    }
    return $problems
}

# every open item that the design review names must stand in the pending list
proc review_problems {review pending} {
    set problems {}
    set rows {}
    foreach line [split $pending \n] {
        set line [string trim $line]
        if {$line ne {} && [string index $line 0] ne "#"} {
            lappend rows [lindex $line 0]
        }
    }
    set named [regexp -all -inline {``((?:plan|hantile):[a-z_]+:[A-Za-z0-9_]+)``} $review]
    if {![llength $named] && ![regexp {list-table} $review]} {
        lappend problems "design_review.rst holds no table"
    }
    foreach {- row} $named {
        if {$row ni $rows} {
            lappend problems "design_review.rst names $row, which is not in signoff/pending"
        }
    }
    return $problems
}

# Section titles of "Low Power Frequency Divider Using Forward Body Bias Technique", which is written
# in Malay, with the translations to cite them by. A longer title comes before the titles it holds.
set foreign {
    {Pembahagi Frekuensi TSPC CMOS-FBB} {CMOS-FBB TSPC Frequency Divider}
    {CMOS-Pincang Badan ke Depan}       {Forward Body Biased CMOS}
    {Pembahagi Frekuensi}               {Frequency Divider}
    Pengenalan                          Introduction
    Metodologi                          Methodology
    Keputusan                           Results
    Kesimpulan                          Conclusion
    Jadual                              Table
    Rajah                               Figure
}

# a foreign title in the README or a document under doc/, once a line
proc foreign_problems {root foreign} {
    set problems {}
    set paths [list README.md]
    set queue [list doc]
    while {[llength $queue]} {
        set queue [lassign $queue folder]
        foreach path [lsort [glob -nocomplain -directory [file join $root $folder] *]] {
            set name [file join $folder [file tail $path]]
            if {[file isdirectory $path]} {
                lappend queue $name
            } elseif {[file extension $path] in {.rst .md}} {
                lappend paths $name
            }
        }
    }
    foreach path $paths {
        set number 0
        foreach line [split [slurp [file join $root $path]] \n] {
            incr number
            foreach {title translation} $foreign {
                if {[regexp "\\m[string map {- \\-} $title]\\M" $line]} {
                    lappend problems "$path line $number cites \"$title\", a Malay title; cite it in translation as \"$translation\""
                    break
                }
            }
        }
    }
    return $problems
}

set problems {}
foreach path {README.md doc/design_review.rst signoff/pending} {
    if {![file readable [file join $root $path]]} {
        lappend problems "cannot read $path"
    }
}
if {![llength $problems]} {
    lappend problems {*}[layout_problems $root [slurp [file join $root README.md]]]
    lappend problems {*}[review_problems [slurp [file join $root doc design_review.rst]] \
        [slurp [file join $root signoff pending]]]
    lappend problems {*}[foreign_problems $root $foreign]
}
foreach problem $problems {
    puts "docs: $problem"
}
puts "docs: [expr {[llength $problems] ? 0 : 1}] passed, [expr {[llength $problems] ? 1 : 0}] failed"
exit [expr {[llength $problems] > 0}]
