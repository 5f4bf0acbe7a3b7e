# The tspc_div2 netlist generator on good and broken sizing files

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cell [file join $root cells tspc_div2]

# a copy of the generator beside a sizing file edited by the given map
proc generate {map} {
    global root cell
    set folder [file join $root build test netlist]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cell netlist.tcl] $folder
    set file [open [file join $cell sizing.tcl]]
    set text [read $file]
    close $file
    set edited [string map $map $text]
    if {$map ne {} && $edited eq $text} {
        error "the map changed nothing"
    }
    set file [open [file join $folder sizing.tcl] w]
    puts -nonewline $file $edited
    close $file
    if {[catch {exec tclsh [file join $folder netlist.tcl]} output]} {
        return [list error [lindex [split $output \n] 0]]
    }
    return [list ok $output]
}

test netlist-committed "the committed schematic is what the generator writes" -body {
    set file [open [file join $cell tspc_div2.spice]]
    set committed [read $file]
    close $file
    expr {[lindex [generate {}] 1] eq [string trimright $committed \n]}
} -result 1

test netlist-ports "the subcircuit has the cell's ports in order" -body {
    regexp -line -inline {^\.subckt .*$} [lindex [generate {}] 1]
} -result {{.subckt tspc_div2 CLK Q VDD VSS VNB VPB}}

test netlist-count "seventeen devices, no m=" -body {
    set text [lindex [generate {}] 1]
    list [regexp -all -line {^XM} $text] [regexp -all {\mm=} $text]
} -result {17 0}

test netlist-shrink "a width in sizing.tcl reaches its device" -body {
    regexp -line -inline {^XMs2_clock_n .*$} [lindex [generate {
        "s2_clock_n       \{w 1.00" "s2_clock_n       \{w 0.15"}] 1]
} -result {{XMs2_clock_n b ck VSS VNB sg13_lv_nmos w=0.15u l=0.13u ng=1}}

test netlist-missing "a device without a size fails" -body {
    generate {"        s3_clock_n       \{w 0.60 l 0.13 nf 1\}\n" ""}
} -result {error {sizing.tcl has no size for s3_clock_n}}

test netlist-garbled "a size that is no number fails" -body {
    generate {"s3_clock_n       \{w 0.60" "s3_clock_n       \{w 0.6o"}
} -result {error {sizing.tcl: s3_clock_n has no number for w}}

test netlist-no-length "a size without a length fails" -body {
    generate {"s3_clock_n       \{w 0.60 l 0.13 nf 1\}" "s3_clock_n       \{w 0.60 nf 1\}"}
} -result {error {sizing.tcl: s3_clock_n has no number for l}}

test netlist-extra "a sized device that the topology does not place fails" -body {
    generate {"out_inv2_n       \{w 0.75 l 0.13 nf 1\}" "out_inv2_n       \{w 0.75 l 0.13 nf 1\}\n        spare_n \{w 1 l 0.13 nf 1\}"}
} -result {error {sizing.tcl sizes spare_n, which the topology does not place}}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "netlist-tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
