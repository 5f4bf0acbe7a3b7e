# Pin tables: one port a line, in the schematic's .subckt order

namespace eval hantile::pintable {
    variable directions {input output inout}
    variable uses {signal clock power ground bias}
    variable railUses {power ground bias}
    variable portName {^[A-Za-z][A-Za-z0-9_]*$}

    # supply names and the use of a port named for each or on a terminal
    # named for each, and the words of a terminal's name that put it on a rail
    variable supplies {vss vdd vnb vpb}
    variable supplyUses {vss ground vdd power vnb bias vpb bias}
    variable rails {vss vdd vnb vpb sub body nbody pbody ring tap}

    # set by hantile/build.tcl for the cell being built
    variable file {}
}

proc hantile::pin_error {message} {
    return -code error -errorcode [list HANTILE PINS] $message
}

# words of a name, split at underscores, that are in a list
proc hantile::name_words {name words} {
    set found {}
    foreach word [split [string tolower $name] _] {
        if {$word in $words && $word ni $found} {
            lappend found $word
        }
    }
    return $found
}

proc hantile::rail_terminal {name} {
    return [expr {[llength [name_words $name $pintable::rails]] > 0}]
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
    set ports [dict create]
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
        if {![regexp $pintable::portName $name]} {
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
        if {[dict exists $ports $terminal]} {
            pin_error "$path:$number: port $name names terminal $terminal, which port [dict get $ports $terminal] names too"
        }

        # A port on a rail terminal takes power, ground or bias, and any
        # other port signal or clock. A port named for a supply, or on a
        # terminal named for one, takes that supply's use, which LEF USE is
        # written from, and a port named for a supply sits on a terminal of
        # that supply or of none (VSS on nbody).
        set railUse [expr {$use in $pintable::railUses}]
        if {[rail_terminal $terminal] && !$railUse} {
            pin_error "$path:$number: port $name on rail terminal $terminal has use $use, not power, ground or bias"
        }
        if {![rail_terminal $terminal] && $railUse} {
            pin_error "$path:$number: port $name on signal terminal $terminal has use $use, not signal or clock"
        }
        foreach supply [name_words $name $pintable::supplies] {
            set wanted [dict get $pintable::supplyUses $supply]
            if {$use ne $wanted} {
                pin_error "$path:$number: port $name is named for supply $supply and has use $use, not $wanted"
            }
            foreach other [name_words $terminal $pintable::supplies] {
                if {$other ne $supply} {
                    pin_error "$path:$number: port $name is named for supply $supply and names terminal $terminal of supply $other"
                }
            }
        }
        foreach supply [name_words $terminal $pintable::supplies] {
            set wanted [dict get $pintable::supplyUses $supply]
            if {$use ne $wanted} {
                pin_error "$path:$number: port $name on terminal $terminal of supply $supply has use $use, not $wanted"
            }
        }
        dict set ports $terminal $name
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

    # the same box under another terminal name is the same net
    set placed [dict create]
    foreach row $rows {
        lassign $row name terminal
        set box [dict get $terminals $terminal]
        if {[dict exists $placed $box]} {
            lassign [dict get $placed $box] otherName otherTerminal
            pin_error "$path: port $name names terminal $terminal, the same box as terminal $otherTerminal of port $otherName"
        }
        dict set placed $box [list $name $terminal]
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
