# TOML reader shared by tools/pending.tcl and the datasheet scripts

namespace eval toml {
    variable text
    variable at
}

# TOML reader
# Returns a list of tables, each {header kind values}: kind is root, table
# or array, and values a dict from key to {type value}. Multi-line strings
# and dates are refused, as signoff's files hold none.
proc toml::parse {source} {
    variable text $source
    variable at 0
    set tables {}
    set header {}
    set kind root
    set values {}
    set plain {}
    while 1 {
        blank
        if {$at >= [string length $text]} {
            break
        }
        if {[string index $text $at] eq "\["} {
            lappend tables [list $header $kind $values]
            set values {}
            if {[string index $text $at+1] eq "\["} {
                incr at 2
                set kind array
                set header [join [key] .]
                expect "\]\]"
            } else {
                incr at
                set kind table
                set header [join [key] .]
                expect "\]"
                if {$header in $plain} {
                    fail "table \[$header\] repeated"
                }
                lappend plain $header
            }
        } else {
            pair values
        }
        close_line
    }
    lappend tables [list $header $kind $values]
    return $tables
}

proc toml::fail {message} {
    variable text
    variable at
    set line [expr {[regexp -all \n [string range $text 0 $at-1]] + 1}]
    error "line $line: $message"
}

proc toml::space {} {
    variable text
    variable at
    regexp -start $at -indices {\A[ \t]*} $text span
    set at [expr {[lindex $span 1] + 1}]
}

# spaces, newlines and comments
proc toml::blank {} {
    variable text
    variable at
    regexp -start $at -indices {\A(?:[ \t\r\n]|#[^\n]*)*} $text span
    set at [expr {[lindex $span 1] + 1}]
}

proc toml::close_line {} {
    variable text
    variable at
    space
    if {[regexp -start $at -indices {\A(?:#[^\n]*)?(?:\r?\n|$)} $text span]} {
        set at [expr {[lindex $span 1] + 1}]
    } else {
        fail "unexpected text after a value"
    }
}

proc toml::expect {token} {
    variable text
    variable at
    space
    if {[string range $text $at [expr {$at + [string length $token] - 1}]] ne $token} {
        fail "expected $token"
    }
    incr at [string length $token]
    space
}

# key = value into a dict
# Dotted keys are refused, so that every key sits in the table of its header.
proc toml::pair {name} {
    upvar 1 $name values
    set parts [key]
    if {[llength $parts] > 1} {
        fail "dotted key [join $parts .] is not read"
    }
    set key [lindex $parts 0]
    expect =
    if {[dict exists $values $key]} {
        fail "key $key repeated"
    }
    dict set values $key [value]
}

# parts of a bare, quoted or dotted key
proc toml::key {} {
    variable text
    variable at
    set parts {}
    while 1 {
        space
        set char [string index $text $at]
        if {$char eq "\"" || $char eq "'"} {
            lappend parts [lindex [quoted] 1]
        } elseif {[regexp -start $at -indices {\A[A-Za-z0-9_-]+} $text span]} {
            lappend parts [string range $text {*}$span]
            set at [expr {[lindex $span 1] + 1}]
        } else {
            fail "expected a key"
        }
        space
        if {[string index $text $at] ne "."} {
            return $parts
        }
        incr at
    }
}

proc toml::value {} {
    variable text
    variable at
    set char [string index $text $at]
    switch -- $char {
        \" - ' { return [quoted] }
        \[ { return [items] }
        \{ { return [inline] }
    }
    if {[regexp -start $at -indices {\A(?:true|false)} $text span]} {
        set type bool
    } elseif {[regexp -start $at -indices {\A(?:[+-]?(?:inf|nan)|0x[0-9A-Fa-f_]+|0o[0-7_]+|0b[01_]+|[+-]?[0-9][0-9_]*(?:\.[0-9][0-9_]*)?(?:[eE][+-]?[0-9][0-9_]*)?)} $text span]} {
        set type number
    } else {
        fail "cannot read the value"
    }
    set at [expr {[lindex $span 1] + 1}]
    if {![regexp -start $at {\A(?:[ \t\r\n,\]\}#]|$)} $text]} {
        fail "cannot read the value"
    }
    return [list $type [string range $text {*}$span]]
}

# basic "..." and literal '...' strings on one line
proc toml::quoted {} {
    variable text
    variable at
    set quote [string index $text $at]
    if {[string range $text $at $at+2] eq [string repeat $quote 3]} {
        fail "multi-line strings are not read"
    }
    if {$quote eq "'"} {
        if {![regexp -start $at -indices {\A'([^'\n]*)'} $text span inner]} {
            fail "unterminated string"
        }
        set at [expr {[lindex $span 1] + 1}]
        return [list string [string range $text {*}$inner]]
    }
    if {![regexp -start $at -indices {\A"((?:[^"\\\n]|\\.)*)"} $text span inner]} {
        fail "unterminated string"
    }
    set raw [string range $text {*}$inner]
    foreach escape [regexp -all -inline {\\(?:u[0-9A-Fa-f]{4}|U[0-9A-Fa-f]{8}|.)} $raw] {
        if {[string length $escape] == 2 && [string index $escape 1] ni {b t n f r \" \\}} {
            fail "unknown escape $escape in a string"
        }
    }
    set at [expr {[lindex $span 1] + 1}]
    return [list string [subst -nocommands -novariables $raw]]
}

proc toml::items {} {
    variable text
    variable at
    incr at
    set items {}
    while 1 {
        blank
        if {[string index $text $at] eq "\]"} {
            incr at
            return [list array $items]
        }
        lappend items [value]
        blank
        switch -- [string index $text $at] {
            , { incr at }
            \] { incr at; return [list array $items] }
            default { fail "expected , or \] in an array" }
        }
    }
}

proc toml::inline {} {
    variable text
    variable at
    incr at
    set values {}
    space
    if {[string index $text $at] eq "\}"} {
        incr at
        return [list table $values]
    }
    while 1 {
        pair values
        space
        switch -- [string index $text $at] {
            , { incr at }
            \} { incr at; return [list table $values] }
            default { fail "expected , or \} in an inline table" }
        }
    }
}
