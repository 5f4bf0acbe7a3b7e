# hantile: SG13G2 layout primitives for Magic
package provide hantile 0.1

namespace eval hantile {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {rules util pins tap mos row isowell guard column columnrow route mim switch via} {
    source [file join $hantile::home $part.tcl]
}
unset part
