# Readers of a signoff run, its stamp, its configuration and the cross-check texts, shared by the
# datasheet pages, the stamp check and the verdict

package require csv
package require json
source [file join [file dirname [file dirname [file normalize [info script]]]] tools toml.tcl]

if {![info exists program]} {
    set program datasheet
}

proc fail {message} {
    global program
    puts "$program: FAIL, $message"
    exit 1
}

# Take decimal notation only, because Tcl also reads inf, nan and hexadecimal as doubles. An
# integer part with a leading zero is refused too, because expr reads 010 as octal 8.
proc finite {text} {
    if {![regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) <= 1.7976931348623157e308}]
}

proc slurp {path {translation auto}} {
    if {[catch {open $path} file]} {
        fail "cannot read $path"
    }
    fconfigure $file -translation $translation
    set text [read $file]
    close $file
    return $text
}

# The last top-level value of a .param in a deck that signoff wrote, as ngspice takes it, with
# its line. signoff sets a run's parameters both ahead of the bench and after it, so the last one
# counts, and an earlier value in the bench's own notation (10f) is passed over. A deck that
# alters the parameter in its control section cannot be read this way.
proc deck_param {deck name} {
    if {![file isfile $deck]} {
        error "$deck is missing"
    }
    set name [string tolower $name]
    set found {}
    set depth 0
    set control 0
    foreach line [split [regsub -all {\n\+} [slurp $deck] " "] \n] {
        set lower [string tolower $line]
        if {[regexp {^\.subckt\M} $lower]} {
            incr depth
        } elseif {[regexp {^\.ends\M} $lower]} {
            incr depth -1
        } elseif {[regexp {^\.control\M} $lower]} {
            set control 1
        } elseif {[regexp {^\.endc\M} $lower]} {
            set control 0
        } elseif {$control} {
            if {[regexp "\\malterparam\\M.*\\m$name\\M" $lower]} {
                error "$deck alters $name in its control section"
            }
        } elseif {!$depth && [regexp {^\.param\M} $lower]} {
            foreach {- value} [regexp -all -inline "\\s$name\\s*=\\s*(\\S*)" $lower] {
                set found [list $value $line]
            }
        }
    }
    if {![llength $found]} {
        error "$deck sets no $name"
    }
    lassign $found value line
    if {![finite $value]} {
        error "$deck: cannot read the $name of \"$line\""
    }
    return $found
}

# What a signoff run.log states of its run. ngspice prints the deck's title, in which signoff
# names process, supply, temperature and capacitors, on every Circuit and Reset line, and the
# temperature of every analysis. Returns the titles as {line process vdd temp cap} (cap typ where
# the title names none) and the analyses as {line temp}; a line of either kind that cannot be
# read is an error.
proc log_states {log text} {
    set titles {}
    set analyses {}
    foreach line [split $text \n] {
        if {[regexp {^(Circuit:|Reset re-loads)} $line]} {
            if {![regexp {^(?:Circuit:|Reset re-loads circuit) \* run at (\w+), (\S+) v, (\S+) c(?:, cap (\w+))?$} \
                    $line -> process vdd temp cap] || ![finite $vdd] || ![finite $temp]} {
                error "$log: cannot read \"$line\""
            }
            lappend titles [list $line $process $vdd $temp [expr {$cap eq "" ? "typ" : $cap}]]
        } elseif {[string match "Doing analysis*" $line]} {
            if {![regexp {^Doing analysis at TEMP = (\S+) and TNOM = \S+$} $line -> temp] || ![finite $temp]} {
                error "$log: cannot read \"$line\""
            }
            lappend analyses [list $line $temp]
        }
    }
    return [list $titles $analyses]
}

# a, b and c
proc words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# at most ten of a list of files
proc some {files} {
    if {[llength $files] <= 10} {
        return [words $files]
    }
    return "[join [lrange $files 0 9] {, }] and [expr {[llength $files] - 10}] more"
}

proc write_page {output text} {
    file mkdir [file dirname $output]
    set file [open $output w]
    puts -nonewline $file $text
    close $file
    puts "datasheet: wrote $output"
}

# report.json
proc read_report {signoff} {
    if {[catch {json::json2dict [slurp [file join $signoff report.json]]} report]} {
        fail "report.json is not JSON: $report"
    }
    foreach key {verdict figures} {
        if {![dict exists $report $key]} {
            fail "report.json has no $key"
        }
    }
    return $report
}

# values.csv as a dict: values ROW CORNER, samples ROW CORNER SAMPLE, boxes ROW {CELL VALUE},
# and units ROW, netlists ROW, places ROW CORNER (the where column without its sample).
# A row measured on a cell's bounding box has no corner, so it goes to boxes.
proc read_values {signoff corners} {
    set lines [split [string trim [slurp [file join $signoff spec values.csv]]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "values.csv does not start with its header"
    }
    set run [dict create values {} samples {} boxes {} units {} netlists {} places {}]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            fail "values.csv line \"$line\" has [llength $fields] fields"
        }
        lassign $fields row where value unit netlist
        set sample {}
        set box {}
        regexp {^(.*) sample ([0-9]+)$} $where - where sample
        if {[regexp {^the bounding box of (\S+)$} $where - box]} {
            set corner {}
        } else {
            set corner [lindex [split $where " "] 0]
            if {$corner ni $corners} {
                fail "values.csv line \"$line\" names no known corner"
            }
        }
        if {![finite $value]} {
            fail "values.csv line \"$line\" holds no finite number"
        }
        if {$netlist ni {layout schematic}} {
            fail "values.csv line \"$line\" names no known netlist"
        }
        if {$box ne "" && ($sample ne "" || $netlist ne "layout")} {
            fail "values.csv line \"$line\" gives a bounding box [expr {$sample ne "" ? "per sample" : "on the $netlist"}]"
        }
        foreach {column field} [list units $unit netlists $netlist places $where] {
            set key [expr {$column eq "places" ? [list $row $corner] : [list $row]}]
            if {[dict exists $run $column {*}$key] && [dict get $run $column {*}$key] ne $field} {
                fail "values.csv line \"$line\" differs from the other lines of $row in its [string range $column 0 end-1]"
            }
            dict set run $column {*}$key $field
        }
        if {$box ne "" || [dict exists $run boxes $row]} {
            if {$box eq "" || [dict exists $run boxes $row] || [dict exists $run values $row] || [dict exists $run samples $row]} {
                fail "values.csv holds $row more than once, where it is a bounding box"
            }
            dict set run boxes $row [list $box $value]
        } elseif {$sample eq ""} {
            if {[dict exists $run samples $row]} {
                fail "values.csv holds $row with and without samples"
            }
            if {[dict exists $run values $row $corner]} {
                fail "values.csv holds $row at $corner twice"
            }
            dict set run values $row $corner $value
        } else {
            if {[dict exists $run values $row]} {
                fail "values.csv holds $row with and without samples"
            }
            if {[dict exists $run samples $row $corner $sample]} {
                fail "values.csv holds sample $sample of $row at $corner twice"
            }
            dict set run samples $row $corner $sample $value
        }
    }
    return $run
}

# A cross-check text: PREFIX lines that each name one of the cell's figures, closed by a passing summary.
proc passing {path prefix lines} {
    set text [slurp $path]
    set found [regexp -all -line -inline "^$prefix \[^:\]+: .*\$" $text]
    if {[llength $found] != $lines || ![regexp -line "^$prefix: 1 passed, 0 failed\$" $text]} {
        fail "$path does not hold a passing $prefix cross-check"
    }
    return $found
}

# TOML values of tools/toml.tcl without their types; numbers stay as written, less underscores
proc toml_plain {item} {
    lassign $item type value
    switch -- $type {
        array {
            set plain {}
            foreach element $value {
                lappend plain [toml_plain $element]
            }
            return $plain
        }
        table {
            set plain [dict create]
            dict for {key element} $value {
                dict set plain $key [toml_plain $element]
            }
            return $plain
        }
        number {
            return [string map {_ {}} $value]
        }
        default {
            return $value
        }
    }
}

# A configuration and the files that it includes, relative to root: a dict of table name to a
# list of tables, one for a [name] table and one each for [[name]], with included tables first.
# The top-level keys are the table "".
proc read_config {path root} {
    if {[catch {toml::parse [slurp $path]} tables]} {
        fail "cannot read $path, $tables"
    }
    set own [dict create]
    foreach table $tables {
        lassign $table header kind values
        set entry [dict create]
        dict for {key item} $values {
            dict set entry $key [toml_plain $item]
        }
        dict lappend own $header $entry
    }

    set config [dict create]
    set top [lindex [dict get $own {}] 0]
    if {[dict exists $top include]} {
        foreach name [dict get $top include] {
            dict for {table entries} [read_config [file join $root $name] $root] {
                if {$table ne ""} {
                    dict lappend config $table {*}$entries
                }
            }
        }
    }
    dict for {table entries} $own {
        dict lappend config $table {*}$entries
    }
    return $config
}

# Files of the tree that a signoff run reads, or that build the layouts and netlists it reads.
# The fault checks run make and the own checks, so those count as well.
set run_sources {Makefile benches cells checks hantile signoff tests/faults xcheck}

# the NUL-separated output of a git command
proc git_list {root args} {
    if {[catch {exec -ignorestderr git -C $root {*}$args} output]} {
        fail "git $args: $output"
    }
    return [lsearch -all -inline -not -exact [split $output \0] {}]
}

# sha256 of files, named relative to folder, as a dict of file to sum
proc sums {folder files} {
    if {[llength $files] == 0} {
        return {}
    }
    if {[catch {exec -ignorestderr sha256sum -- {*}[lmap file $files {file join $folder $file}]} output]} {
        fail "cannot take the sha256 of $files: $output"
    }
    set lines [split $output \n]
    if {[llength $lines] != [llength $files]} {
        fail "sha256sum gave [llength $lines] sums for [llength $files] files"
    }
    set result [dict create]
    foreach file $files line $lines {
        if {![regexp {^([0-9a-f]{64}) } $line - sum]} {
            fail "sha256sum printed \"$line\""
        }
        dict set result $file $sum
    }
    return $result
}

# the run's sources in the tree now: what git tracks, or would, under run_sources
proc source_files {root} {
    global run_sources
    set files {}
    foreach file [git_list $root ls-files -z --cached --others --exclude-standard -- {*}$run_sources] {
        if {[file isfile [file join $root $file]]} {
            lappend files $file
        }
    }
    return [lsort -unique $files]
}

proc source_sums {root} {
    return [sums $root [source_files $root]]
}

# whether the stamp, read as a dict, names the report.json of the run folder
proc stamp_names_report {run stamp} {
    return [expr {[dict get [sums $run report.json] report.json] eq [dict get $stamp report]}]
}

# sources that differ from a commit, staged, unstaged or untracked
proc uncommitted {root {commit HEAD}} {
    global run_sources
    set files [git_list $root diff -z --name-only --no-renames $commit -- {*}$run_sources]
    lappend files {*}[git_list $root ls-files -z --others --exclude-standard -- {*}$run_sources]
    return [lsort -unique $files]
}

# The stamp beside a run folder, which make writes around signoff run
proc stamp_file {signoff} {
    return "[string trimright $signoff /].stamp"
}

# a stamp as a dict: commit, report (sha256 of report.json), changed (files off the commit) and
# inputs (file to sha256), each line read exactly once
proc read_stamp {path {needed {commit report inputs}}} {
    if {![file isfile $path]} {
        fail "no stamp $path, so the commit of the run is unknown. make signoff writes it once signoff finishes"
    }
    set stamp [dict create commit {} report {} changed {} inputs {}]
    set number 0
    foreach line [split [string trimright [slurp $path lf] \n] \n] {
        incr number
        if {[regexp {^commit ([0-9a-f]{40})$} $line - commit] && [dict get $stamp commit] eq ""} {
            dict set stamp commit $commit
        } elseif {[regexp {^report ([0-9a-f]{64})$} $line - sum] && [dict get $stamp report] eq ""} {
            dict set stamp report $sum
        } elseif {[regexp {^changed (\S+)$} $line - file] && $file ni [dict get $stamp changed]} {
            dict lappend stamp changed $file
        } elseif {[regexp {^input ([0-9a-f]{64}) (\S+)$} $line - sum file] && ![dict exists $stamp inputs $file]} {
            dict set stamp inputs $file $sum
        } else {
            fail "$path line $number \"$line\" cannot be read"
        }
    }
    foreach key $needed {
        if {[llength [dict get $stamp $key]] == 0} {
            fail "$path has no [dict get {commit {commit line} report {report line} inputs {input lines}} $key]"
        }
    }
    return $stamp
}

# The run that made the figures, as a dict: commit (short), report (its sha256), read (how many
# files of the tree report.json lists) and changed (sources off the commit when it ran). The stamp
# must name a commit of root and this report.json, the report's own list of what it read must agree
# with the stamp, the sources in the tree now must equal the stamp's, and every source where the
# tree differs from the commit must be one that the stamp lists as changed. The datasheet pages,
# the stamp check and the verdict all take the run through here.
proc run_origin {signoff root report} {
    set path [stamp_file $signoff]
    set stamp [read_stamp $path]
    set commit [dict get $stamp commit]
    if {[catch {exec -ignorestderr git -C $root rev-parse --short --verify --quiet "$commit^{commit}"} short]} {
        fail "$path names commit $commit, which this repository does not hold. Run make signoff again"
    }

    if {![stamp_names_report $signoff $stamp]} {
        fail "[file join $signoff report.json] is not the report that $path names, so another signoff run wrote it.\
            make signoff runs the whole sign-off again, and make signoff-part ONLY=... runs a part into build/signoff/part"
    }

    # what the report says it read
    if {![dict exists $report inputs] || [catch {dict size [dict get $report inputs]} count] || $count == 0} {
        fail "report.json lists no inputs"
    }
    set inputs [dict get $stamp inputs]
    set read 0
    dict for {file said} [dict get $report inputs] {
        if {[file pathtype $file] ne "relative" || [string match build/* $file]} {
            continue
        }
        if {![dict exists $inputs $file]} {
            fail "report.json lists $file as read, and $path does not hold it. Run make signoff again"
        }
        if {$said ne [dict get $inputs $file]} {
            fail "report.json gives $file the sha256 $said, and $path [dict get $inputs $file]. Run make signoff again"
        }
        incr read
    }
    if {$read == 0} {
        fail "report.json lists no file of the tree as read"
    }

    # the tree now
    set now [source_sums $root]
    set changed {}
    foreach file [lsort -unique [concat [dict keys $inputs] [dict keys $now]]] {
        if {![dict exists $inputs $file] || ![dict exists $now $file] || [dict get $inputs $file] ne [dict get $now $file]} {
            lappend changed $file
        }
    }
    if {[llength $changed] > 0} {
        fail "$signoff is the run of commit $short, and the tree has changed since in: [some $changed]. Run make signoff again"
    }

    # The sums alone would pass a stamp that names the wrong commit, so the commit is held to the
    # tree as well.
    set unlisted {}
    foreach file [uncommitted $root $commit] {
        if {$file ni [dict get $stamp changed]} {
            lappend unlisted $file
        }
    }
    if {[llength $unlisted] > 0} {
        fail "$path names commit $short, and the tree's sources differ from it in: [some $unlisted],\
            which the stamp does not list as changed. Run make signoff again"
    }
    return [dict create commit $short report [dict get $stamp report] read $read changed [dict get $stamp changed]]
}

# The report and origin of a stamped run, for the stamp check and the verdict. The stamp goes
# first, so that a run that make never stamped is named as such before its report is looked for.
proc stamped_run {run root} {
    read_stamp [stamp_file $run]
    if {![file isfile [file join $run report.json]]} {
        fail "$run holds no report.json, so the stamped run is gone. make signoff runs it again"
    }
    set report [read_report $run]
    return [list $report [run_origin $run $root $report]]
}

# the run as the pages name it in their sentences
proc made_by {origin} {
    set text "`signoff run signoff/hantile.toml` at commit [dict get $origin commit]"
    if {[llength [dict get $origin changed]] > 0} {
        append text " with uncommitted changes"
    }
    return $text
}

# what the lead says of the run besides its commit
proc origin_note {origin} {
    set text "The run's report.json has the sha256 sum [string range [dict get $origin report] 0 11] and lists\
        the [dict get $origin read] files of the tree that the run read, each equal to its file in the tree\
        the page was made in."
    set changed [dict get $origin changed]
    if {[llength $changed] > 0} {
        append text " The run was made with uncommitted changes in [some $changed], so it is not a run of\
            commit [dict get $origin commit] alone."
    }
    return $text
}
