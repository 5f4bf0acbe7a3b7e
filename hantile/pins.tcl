# Pin tables: one port a line, in the schematic's .subckt order

namespace eval hantile::pintable {
    variable directions {input output inout}
    variable uses {signal clock power ground bias}

    # set by hantile/build.tcl for the cell being built
    variable file {}
}

proc hantile::pin_error {message} {
    return -code error -errorcode [list HANTILE PINS] $message
}

# rows {name terminal direction use} of a table
proc hantile::read_pins {path} {
    if {[catch {open $path} channel]} {
        pin_error "pin table $path cannot be read"
    }
    set text [read $channel]
    close $channel

    set rows {}
    set names {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -inline -all {\S+} [lindex [split $line #] 0]]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != 4} {
            pin_error "$path:$number: expected name terminal direction use, got \"[string trim $line]\""
        }
        lassign $fields name terminal direction use
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            pin_error "$path:$number: \"$name\" is not a port name"
        }
        if {$name in $names} {
            pin_error "$path:$number: port $name is listed twice"
        }
        if {$direction ni $pintable::directions} {
            pin_error "$path:$number: direction \"$direction\" is not one of $pintable::directions"
        }
        if {$use ni $pintable::uses} {
            pin_error "$path:$number: use \"$use\" is not one of $pintable::uses"
        }
        lappend names $name
        lappend rows [list $name $terminal $direction $use]
    }
    if {![llength $rows]} {
        pin_error "pin table $path lists no port"
    }
    return $rows
}

# ports of the .subckt named cell, continuation lines joined
proc hantile::subckt_ports {path cell} {
    if {[catch {open $path} channel]} {
        pin_error "schematic $path cannot be read"
    }
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set fields [regexp -inline -all {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [lindex $fields 1] eq $cell} {
            return [lmap field [lrange $fields 2 end] {
                if {[string first = $field] >= 0} break
                set field
            }]
        }
    }
    pin_error "schematic $path has no .subckt $cell"
}

# table against schematic; an empty string when they agree
proc hantile::port_mismatch {rows ports} {
    set names [lmap row $rows {lindex $row 0}]
    if {$names eq $ports} {
        return {}
    }
    return "pin table \"$names\" against .subckt \"$ports\""
}

# labels in table order, from a dict of terminal boxes in um
proc hantile::place_pins {terminals {path {}}} {
    if {$path eq {}} {
        set path $pintable::file
    }
    if {$path eq {}} {
        pin_error "hantile::place_pins: no pin table given and no cell being built"
    }
    set rows [read_pins $path]
    foreach row $rows {
        lassign $row name terminal
        if {![dict exists $terminals $terminal]} {
            pin_error "$path: port $name names terminal \"$terminal\", which the cell does not have (has: [lsort [dict keys $terminals]])"
        }
    }
    set index 1
    foreach row $rows {
        lassign $row name terminal
        pin $name [dict get $terminals $terminal] $index
        incr index
    }
    return $rows
}

# terminals of several drawn parts in one dict, keys prefixed
proc hantile::joined_terminals {args} {
    set terminals [dict create]
    foreach {prefix result} $args {
        dict for {name box} [dict get $result terminals] {
            dict set terminals $prefix$name $box
        }
    }
    return $terminals
}
