# Fails while a plan: row of signoff/pending names something that is built

source [file join [file dirname [file normalize [info script]]] config.tcl]

# targets of Makefile and the files it includes
proc make_targets {root} {
    set targets {}
    set queue [list Makefile]
    set done {}
    while {[llength $queue]} {
        set queue [lassign $queue path]
        if {$path in $done} {
            continue
        }
        lappend done $path
        set text [slurp $root $path]
        regsub -all {\\\n} $text { } text
        set inside 0
        foreach line [split $text \n] {
            if {[string index $line 0] eq "\t"} {
                continue
            }
            regsub {#.*} $line {} line
            set line [string trim $line]
            if {[regexp {^define\M} $line]} {
                set inside 1
            }
            if {$inside} {
                set inside [expr {![regexp {^endef\M} $line]}]
                continue
            }
            if {[regexp {^(-?include|sinclude)\s+(.*)$} $line - how names]} {
                foreach name [regexp -all -inline {\S+} $names] {
                    if {[string match {*[$*?%]*} $name]} {
                        error "$path includes $name, which cannot be followed"
                    }
                    if {$how eq "include" || [file exists [file join $root $name]]} {
                        lappend queue $name
                    }
                }
                continue
            }
            if {[regexp {^(ifeq|ifneq|ifdef|ifndef|else|endif|export|unexport|override|vpath|undefine)\M} $line]} {
                continue
            }

            # a rule has a colon before any = and no := or ::=
            set colon [string first : $line]
            set equal [string first = $line]
            if {$colon < 0 || ($equal >= 0 && $equal < $colon) || [regexp {^[^:=]*:+=} $line]} {
                if {[regexp {^\$[(\{]} $line]} {
                    error "$path calls a function at the top level, which may make rules ($line)"
                }
                continue
            }
            foreach name [regexp -all -inline {\S+} [string range $line 0 $colon-1]] {
                if {[string first \$ $name] >= 0} {
                    error "$path has a target made from a variable ($name)"
                }
                lappend targets $name
            }
        }
    }
    return $targets
}

# section titles of a reStructuredText page
proc titles {text} {
    set lines [split $text \n]
    set found {}
    for {set index 0} {$index < [llength $lines] - 1} {incr index} {
        set title [string trim [lindex $lines $index]]
        set under [string trim [lindex $lines $index+1]]
        if {$title ne {} && ![regexp {^([=\-~^"'`#*+:._])\1*$} $title]
                && [regexp {^([=\-~^"'`#*+:._])\1+$} $under]} {
            lappend found $title
        }
    }
    return $found
}

proc bench_built {root tables name} {
    if {[file exists [file join $root benches $name.sp]]} {
        return "benches/$name.sp exists"
    }
    if {$name in [entries $tables bench name]} {
        return "a \[\[bench\]\] entry is named $name"
    }
    return {}
}

# the stretch [[spec]] rows named NAME, each a dict of its values
proc stretch_rows {tables name} {
    set found {}
    foreach table $tables {
        lassign $table header type values
        if {$header ne "spec" || $type ne "array"} {
            continue
        }
        if {![dict exists $values name] || [lindex [dict get $values name] 0] ne "string"} {
            error "a \[\[spec\]\] entry has no name that is a string"
        }
        if {[lindex [dict get $values name] 1] ne $name} {
            continue
        }
        if {![dict exists $values stretch] || [dict get $values stretch] ne {bool true}} {
            error "the \[\[spec\]\] row $name is no stretch row"
        }
        lappend found $values
    }
    if {![llength $found]} {
        error "no \[\[spec\]\] row is named $name"
    }
    return $found
}

# values of row NAME in the last signoff run, each {number text}
# signoff writes the file with Python's csv module, which quotes a field
# only where it holds a comma, a quote or a line break.
proc run_values {root name} {
    set path build/signoff/hantile/spec/values.csv
    if {[catch {slurp $root $path} text]} {
        error "$text, so signoff run signoff/hantile.toml must come first"
    }
    set lines [split [string map {\r\n \n} $text] \n]
    if {[lindex $lines end] eq {}} {
        set lines [lrange $lines 0 end-1]
    }
    set header [lindex $lines 0]
    if {$header ne "row,where,value,unit,netlist"} {
        error "$path has the header \"$header\", not row,where,value,unit,netlist"
    }

    set field {("(?:[^"]|"")*"|[^,"]*)}
    set record "^[join [lrepeat 5 $field] ,]\$"
    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![regexp $record $line - row where value]} {
            error "line $number of $path cannot be read: $line"
        }
        set row [unquote $row]
        set value [unquote $value]
        set corner [lindex [split [unquote $where] " "] 0]
        if {$row ne $name} {
            continue
        }
        set finite [finite $value]
        if {$finite eq {} || ![regexp {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$} $value]} {
            error "line $number of $path gives $name the value \"$value\", which is no finite decimal number"
        }
        lappend found [list $finite $value $corner]
    }
    return $found
}

# the corners that a row runs at: its own list, or every [[corner]] of the configuration
proc row_corners {tables row name} {
    if {[dict exists $row corners]} {
        lassign [dict get $row corners] type items
        if {$type ne "array"} {
            error "the \[\[spec\]\] row $name has corners that are no array"
        }
        set corners {}
        foreach item $items {
            if {[lindex $item 0] ne "string"} {
                error "the \[\[spec\]\] row $name names a corner that is no string"
            }
            lappend corners [lindex $item 1]
        }
    } else {
        set corners [entries $tables corner name]
    }
    if {![llength $corners]} {
        error "the \[\[spec\]\] row $name runs at no corner: the configuration has no \[\[corner\]\]"
    }
    return $corners
}

proc unquote {field} {
    if {[string index $field 0] ne "\""} {
        return $field
    }
    return [string map {{""} {"}} [string range $field 1 end-1]]
}

# the number as a double, or empty when it is none or not finite
proc finite {text} {
    if {[catch {expr {double($text)}} number] || !($number == $number && abs($number) < Inf)} {
        return {}
    }
    return $number
}

# whether the last signoff run met the stretch row NAME at every value
proc met {root tables name} {
    set rows [stretch_rows $tables $name]
    if {[llength $rows] > 1} {
        error "[llength $rows] \[\[spec\]\] rows are named $name"
    }
    set bounds {}
    foreach bound {min max} {
        if {![dict exists [lindex $rows 0] $bound]} {
            continue
        }
        lassign [dict get [lindex $rows 0] $bound] type text
        set number [expr {$type eq "number" ? [finite [string map {_ {}} $text]] : {}}]
        if {$number eq {}} {
            if {$type eq "string"} {
                set text "\"$text\""
            }
            error "the \[\[spec\]\] row $name has $bound = $text, which is no finite number"
        }
        dict set bounds $bound [list $number $text]
    }

    set values [lsort -real -index 0 [run_values $root $name]]
    if {![llength $values]} {
        return {}
    }
    foreach item $values {
        set value [lindex $item 0]
        if {[dict exists $bounds min] && $value < [lindex [dict get $bounds min] 0]
                || [dict exists $bounds max] && $value > [lindex [dict get $bounds max] 0]} {
            return {}
        }
    }

    # a corner whose run gave no value leaves the row open
    foreach corner [row_corners $tables [lindex $rows 0] $name] {
        if {[lsearch -exact -index 2 $values $corner] < 0} {
            return {}
        }
    }
    if {[llength $values] == 1} {
        set spread "its one value [lindex $values 0 1]"
    } else {
        set spread "[llength $values] values from [lindex $values 0 1] to [lindex $values end 1]"
    }
    if {![dict size $bounds]} {
        return "the last signoff run measured it, $spread, and it has no min or max"
    }
    set limits {}
    dict for {bound pair} $bounds {
        lappend limits "$bound [lindex $pair 1]"
    }
    return "the last signoff run met it, $spread within [join $limits { and }]"
}

# whether the crossings table gives the row NAME no miss
proc crossing_met {root name} {
    set path doc/datasheet/data/crossings.tsv
    set lines [split [string trimright [slurp $root $path] \n] \n]
    if {![string match "# from *" [lindex $lines 0]]} {
        error "$path does not begin by naming its run"
    }
    set header [lindex $lines 1]
    if {$header ne "row\tlimit\tworst_value\tworst_point\tmargin\tmisses"} {
        error "$path has the header \"$header\", not its six columns"
    }
    set found {}
    foreach line [lrange $lines 2 end] {
        set fields [split $line \t]
        if {[llength $fields] != 6 || ![string is digit -strict [lindex $fields 5]]} {
            error "$path cannot be read at \"$line\""
        }
        if {[lindex $fields 0] eq $name} {
            if {$found ne {}} {
                error "$path gives the row $name twice"
            }
            set found [lindex $fields 5]
        }
    }
    if {$found eq {}} {
        error "$path has no row $name"
    }
    if {$found == 0} {
        return "$path gives $name no miss"
    }
    return {}
}

# What shows each kind of row built, or an error when it cannot be told
#   cell       a folder cells/NAME, or NAME in [library] cells or a [[cell]] entry
#   bench      a deck benches/NAME.sp, or a [[bench]] entry named NAME
#   case       as bench, NAME being the bench that holds the case
#   xcheck     a file xcheck/NAME.*
#   check      a file checks/NAME.*, or a make target check-NAME
#   fault      a [[fault]] entry named NAME
#   stretch    the bench of the stretch [[spec]] row NAME, as for bench
#   miss       values of the stretch [[spec]] row NAME in the last signoff
#              run (build/signoff/hantile/spec/values.csv) at every corner
#              that the row runs at, each within the row's min and max; a
#              row that gave no value at some corner stays open
#   primitive  proc hantile::NAME in hantile/*.tcl
#   study      a make target NAME
#   datasheet  a page doc/datasheet/NAME.md
#   budget     a section of doc/ci_budget.rst with the word NAME in its title
#   crossing   no miss of the limits file's row NAME in the last make crossings,
#              as the committed doc/datasheet/data/crossings.tsv gives it
# The configuration is signoff/hantile.toml with the files it includes, and
# make targets are read from Makefile with the files it includes.
# A kind missing here is refused.
proc built {root tables kind name} {
    switch -- $kind {
        cell {
            if {[file exists [file join $root cells $name]]} {
                return "cells/$name exists"
            }
            if {$name in [library_cells $tables]} {
                return "\[library\] cells names $name"
            }
            if {$name in [entries $tables cell name]} {
                return "a \[\[cell\]\] entry is named $name"
            }
            return {}
        }
        bench - case {
            return [bench_built $root $tables $name]
        }
        xcheck - check {
            set folder [expr {$kind eq "xcheck" ? "xcheck" : "checks"}]
            set files [glob -nocomplain -tails -directory [file join $root $folder] $name.*]
            if {[llength $files]} {
                return "$folder/[lindex [lsort $files] 0] exists"
            }
            if {$kind eq "check" && "check-$name" in [make_targets $root]} {
                return "make has a target check-$name"
            }
            return {}
        }
        fault {
            if {$name in [entries $tables fault name]} {
                return "a \[\[fault\]\] entry is named $name"
            }
            return {}
        }
        stretch {
            foreach values [stretch_rows $tables $name] {
                if {![dict exists $values figure]
                        || ![regexp {^string ([A-Za-z0-9_]+)\.[A-Za-z0-9_]+$} [dict get $values figure] - bench]} {
                    error "the \[\[spec\]\] row $name has no figure of the form BENCH.NAME"
                }
                set shown [bench_built $root $tables $bench]
                if {$shown ne {}} {
                    return "its bench $bench is built: $shown"
                }
            }
            return {}
        }
        miss {
            return [met $root $tables $name]
        }
        primitive {
            set files [glob -nocomplain -directory [file join $root hantile] *.tcl]
            if {![llength $files]} {
                error "hantile/ holds no Tcl file"
            }
            foreach path [lsort $files] {
                if {[regexp -line "^\\s*proc\\s+(::)?hantile::$name\\s" [slurp $root hantile/[file tail $path]]]} {
                    return "hantile/[file tail $path] defines hantile::$name"
                }
            }
            return {}
        }
        study {
            if {$name in [make_targets $root]} {
                return "make has a target $name"
            }
            return {}
        }
        datasheet {
            if {[file exists [file join $root doc datasheet $name.md]]} {
                return "doc/datasheet/$name.md exists"
            }
            return {}
        }
        budget {
            foreach title [titles [slurp $root doc/ci_budget.rst]] {
                if {[regexp -nocase "\\m$name\\M" $title]} {
                    return "doc/ci_budget.rst has a section \"$title\""
                }
            }
            return {}
        }
        crossing {
            return [crossing_met $root $name]
        }
        default {
            error "no rule tells when a row of kind $kind is built"
        }
    }
}

set root [expr {$argc ? [lindex $argv 0] : [file dirname [file dirname [file normalize [info script]]]]}]

# list and configuration
if {[catch {
    set text [slurp $root signoff/pending]
    set tables [configuration $root]
} message]} {
    puts "pending: $message"
    puts "pending: 0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
set number 0
foreach line [split $text \n] {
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
    if {[catch {built $root $tables $kind $name} shown]} {
        puts "pending: plan:$kind:$name cannot be judged: $shown"
        incr failed
    } elseif {$shown ne {}} {
        puts "pending: plan:$kind:$name is built ($shown), so its row must go"
        incr failed
    } else {
        incr passed
    }
}
puts "pending: $passed passed, $failed failed"
exit [expr {$failed > 0}]
