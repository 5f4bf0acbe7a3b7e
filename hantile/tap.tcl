# Contacted tap strip: diffusion, a row of contacts and a Metal1 strip

# kind p (psd, substrate or p-well tie) or n (nsd, NWell tie); box in nm
# is the diffusion. Returns shapes and the Metal1 box.
proc hantile::tap_shapes {kind box} {
    set diffusion [dict get {p psd n nsd} $kind]
    set contact [dict get {p psc n nsc} $kind]
    set enclosure [rule Cnt.c]
    set endcap [rule M1.c1]
    lassign $box x1 y1 x2 y2
    set cut [list [expr {$x1 + $enclosure}] [expr {$y1 + $enclosure}] \
                  [expr {$x2 - $enclosure}] [expr {$y2 - $enclosure}]]
    lassign $cut cx1 cy1 cx2 cy2

    # Metal1 50 nm past the cuts all round, so a via1 can land on it
    set metal [grow $cut $endcap]
    set shapes [list [list $diffusion {*}$box] [list $contact {*}$cut] [list metal1 {*}$metal]]
    return [list $shapes $metal]
}

# Tap strips of a given width just inside an outer box (nm), on the chosen
# sides; left and right run the full height. Returns shapes and terminals
# named PREFIX_SIDE.
proc hantile::tap_ring {kind outer width sides prefix} {
    set strips [frame $outer [grow $outer -$width]]
    set shapes {}
    set terminals [dict create]
    foreach side $sides {
        set box [dict get $strips $side]
        if {$side in {left right}} {
            lset box 1 [lindex $outer 1]
            lset box 3 [lindex $outer 3]
        }
        lassign [tap_shapes $kind $box] tapShapes metal
        lappend shapes {*}$tapShapes
        dict set terminals ${prefix}_$side [list metal1 {*}$metal]
    }
    return [list $shapes $terminals]
}

# narrowest tap diffusion that holds a contact
proc hantile::tap_width {} {
    return [expr {[rule Cnt.a] + 2 * [rule Cnt.c]}]
}

# A lone tap strip, box in um: kind p ties the substrate or a p-well, kind n an NWell
proc hantile::tap_plan {kind box} {
    set caller hantile::tap_strip
    if {$kind ni {p n}} {
        return -code error -errorcode [list HANTILE PARAM kind device] \
            "$caller: kind = \"$kind\" must be p or n"
    }
    set nm [box_param $caller box $box]
    set least [tap_width]
    if {min([width $nm], [height $nm]) < $least} {
        fail $caller box Cnt.c "\"$box\" is narrower than [um $least] um, the narrowest Activ that holds a contact"
    }
    lassign [tap_shapes $kind $nm] shapes metal
    set plan [dict create shapes $shapes terminals [dict create tap [list metal1 {*}$metal]] \
        info [dict create kind $kind]]
    dict set plan bbox [plan_bbox $plan]
    return $plan
}

proc hantile::tap_strip {kind box} {
    return [draw [tap_plan $kind $box]]
}
