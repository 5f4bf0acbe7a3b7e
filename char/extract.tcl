# Magic batch: the divider extracted with wire resistance in one of the kit's corner styles,
# for make crossings. CELL, STYLE (lrlc, hrhc or nominal) and OUT come from the environment.

set root [file dirname [file dirname [file normalize [info script]]]]

proc extract_corner {root cell style out} {
    set variant [expr {$style eq "nominal" ? "ngspice()" : "ngspice($style)"}]
    file mkdir $out
    cd $out

    drc off
    gds read [file join $root build gds $cell.gds]
    if {[cellname list exists $cell] eq 0} {
        error "$cell is not in its GDS"
    }
    load $cell
    select top cell
    expand

    extract style $variant
    extract do local
    extract no resistance
    extract do aliases
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extresist simplify off
    port makeall
    extract all

    # extresist needs the .sim view beside the .ext
    extresist threshold 0
    extresist tolerance 1e-6
    extresist all
    ext2spice extresist on
    ext2spice -o $cell.magic.spice
    post_layout $cell.magic.spice $cell.spice
}

# The kit's MOS models add their own estimate of the layout's parasitics unless pre_layout is 0,
# which an extracted netlist must set so that no capacitance is counted twice.
proc post_layout {from to} {
    set in [open $from]
    set out [open $to.part w]
    set devices 0
    while {[gets $in line] >= 0} {
        if {[regexp {^X\S+ .* sg13_lv_[np]mos } $line]} {
            append line " pre_layout=0"
            incr devices
        }
        puts $out $line
    }
    close $in
    close $out
    if {!$devices} {
        error "$from holds no sg13_lv MOS device"
    }
    file rename -force $to.part $to
}

if {[catch {extract_corner $root $env(CELL) $env(STYLE) $env(OUT)} problem]} {
    puts stderr "extract: FAIL, $problem"
    exit 1
}
puts "extract: $env(CELL) in style $env(STYLE) written to $env(OUT)"
quit -noprompt
