# The sign-off configuration as the project's own tools read it

source [file join [file dirname [file normalize [info script]]] toml.tcl]

# whole file or an error naming it
proc slurp {root path} {
    if {[catch {
        set file [open [file join $root $path]]
        try {
            set text [read $file]
        } finally {
            close $file
        }
    } message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "POSIX"} {
            set message [lindex $code end]
        }
        error "cannot read $path ($message)"
    }
    return $text
}

# signoff/hantile.toml and the files it includes, as one list of tables
proc configuration {root} {
    set tables {}
    set queue [list signoff/hantile.toml]
    set done {}
    while {[llength $queue]} {
        set queue [lassign $queue path]
        if {$path in $done} {
            continue
        }
        lappend done $path
        set text [slurp $root $path]
        if {[catch {toml::parse $text} parsed]} {
            error "$path $parsed"
        }
        set include [lindex $parsed 0 2]
        if {[llength $parsed] == 1 && ![dict size $include]} {
            error "$path is empty"
        }
        if {[dict exists $include include]} {
            lassign [dict get $include include] type value
            set names [expr {$type eq "array" ? $value : [list [list $type $value]]}]
            foreach name $names {
                lassign $name type value
                if {$type ne "string" || [string match {*[*$]*} $value]} {
                    error "$path includes $value, which cannot be followed"
                }
                lappend queue $value
            }
        }
        lappend tables {*}$parsed
    }
    if {[llength $done] < 2} {
        error "signoff/hantile.toml includes no limits file"
    }
    return $tables
}

# string values of one key in the [[kind]] entries, in order
proc entries {tables kind key} {
    set found {}
    foreach table $tables {
        lassign $table header type values
        if {$header ne $kind || $type ne "array"} {
            continue
        }
        if {![dict exists $values $key]} {
            error "a \[\[$kind\]\] entry has no $key"
        }
        lassign [dict get $values $key] type value
        if {$type ne "string"} {
            error "a \[\[$kind\]\] entry has a $key that is no string"
        }
        lappend found $value
    }
    return $found
}

# names in the [library] cells array
proc library_cells {tables} {
    set names {}
    foreach table $tables {
        lassign $table header type values
        if {$header ne "library" || ![dict exists $values cells]} {
            continue
        }
        lassign [dict get $values cells] type cells
        if {$type ne "array"} {
            error "\[library\] cells is no array"
        }
        foreach cell $cells {
            if {[lindex $cell 0] ne "string"} {
                error "\[library\] cells holds [lindex $cell 1], which is no string"
            }
            lappend names [lindex $cell 1]
        }
    }
    return $names
}
