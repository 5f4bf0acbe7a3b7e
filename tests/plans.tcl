# Shared helpers of the plan tests under plain tclsh

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root hantile]
package require hantile

proc error_rule {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "HANTILE"} {
        return "foreign error: $message"
    }
    return [lrange $code 2 3]
}

proc error_message {script} {
    catch {uplevel 1 $script} message
    return $message
}

proc shapes_of {plan type} {
    set found {}
    foreach shape [dict get $plan shapes] {
        if {[lindex $shape 0] eq $type} {
            lappend found [lrange $shape 1 4]
        }
    }
    return $found
}

proc inside {inner outer {margin 0}} {
    lassign $inner ix1 iy1 ix2 iy2
    lassign $outer ox1 oy1 ox2 oy2
    expr {$ix1 - $ox1 >= $margin && $iy1 - $oy1 >= $margin && $ox2 - $ix2 >= $margin && $oy2 - $iy2 >= $margin}
}

proc overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}
}

proc touching {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set y [expr {min($ay2, $by2) - max($ay1, $by1)}]
    expr {$x >= 0 && $y >= 0 && $x + $y > 0}
}

# boxes joined into polygons
proc groups {boxes} {
    set found {}
    foreach box $boxes {
        set joined [list $box]
        set rest {}
        foreach group $found {
            set hit 0
            foreach other $group {
                if {[touching $box $other]} {
                    set hit 1
                    break
                }
            }
            if {$hit} {
                lappend joined {*}$group
            } else {
                lappend rest $group
            }
        }
        set found [linsert $rest end $joined]
    }
    return $found
}

# distance between two boxes, Euclidean at corners
proc gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
    expr {sqrt($dx * $dx + $dy * $dy)}
}

# box wholly covered by the union of boxes
proc covered {box boxes} {
    lassign $box x1 y1 x2 y2
    set xs [list $x1 $x2]
    set ys [list $y1 $y2]
    foreach other $boxes {
        lassign $other ox1 oy1 ox2 oy2
        foreach x [list $ox1 $ox2] {
            if {$x > $x1 && $x < $x2} {lappend xs $x}
        }
        foreach y [list $oy1 $oy2] {
            if {$y > $y1 && $y < $y2} {lappend ys $y}
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        foreach bottom [lrange $ys 0 end-1] top [lrange $ys 1 end] {
            set held 0
            foreach other $boxes {
                if {[inside [list $left $bottom $right $top] $other]} {
                    set held 1
                    break
                }
            }
            if {!$held} {
                return 0
            }
        }
    }
    return 1
}

proc union_area {boxes} {
    set xs [lsort -integer -unique [concat {*}[lmap box $boxes {list [lindex $box 0] [lindex $box 2]}]]]
    set ys [lsort -integer -unique [concat {*}[lmap box $boxes {list [lindex $box 1] [lindex $box 3]}]]]
    set area 0
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
            foreach box $boxes {
                if {[inside [list $x1 $y1 $x2 $y2] $box]} {
                    incr area [expr {($x2 - $x1) * ($y2 - $y1)}]
                    break
                }
            }
        }
    }
    return $area
}

proc on_grid {plan} {
    foreach shape [dict get $plan shapes] {
        foreach value [lrange $shape 1 4] {
            if {$value % 5} {
                return $shape
            }
        }
    }
    return ok
}

# Magic types by the conductor they belong to; diffusion is left out so
# that source and drain stay apart
set carries {
    metal1 {metal1 ndc pdc psc nsc pc via1}
    metal2 {metal2 via1 via2}
    metal3 {metal3 via2 via3}
    poly   {poly pc}
}

proc conductors_of {type} {
    global carries
    set found {}
    dict for {layer types} $carries {
        if {$type in $types} {
            lappend found $layer
        }
    }
    return $found
}

proc common {a b} {
    set found {}
    foreach layer $a {
        if {$layer in $b} {
            lappend found $layer
        }
    }
    return $found
}

# net index of every shape, -1 for shapes that conduct nothing
proc nets {shapes} {
    set count [llength $shapes]
    set parent {}
    set layers {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
        lappend layers [conductors_of [lindex $shapes $i 0]]
    }
    set root {{parent i} {
        while {[lindex $parent $i] != $i} {
            set i [lindex $parent $i]
        }
        return $i
    }}
    set order [lsort -integer -index 1 [lmap shape $shapes index [lsearch -all $shapes *] {list $index [lindex $shape 1]}]]
    set order [lmap pair $order {lindex $pair 0}]
    foreach i $order position [lsearch -all $order *] {
        set mine [lindex $layers $i]
        if {![llength $mine]} {
            continue
        }
        set box [lrange [lindex $shapes $i] 1 4]
        set right [lindex $box 2]
        foreach j [lrange $order [expr {$position + 1}] end] {
            set other [lrange [lindex $shapes $j] 1 4]
            if {[lindex $other 0] > $right} {
                break
            }
            if {![llength [common $mine [lindex $layers $j]]] || ![touching $box $other]} {
                continue
            }
            set a [apply $root $parent $i]
            set b [apply $root $parent $j]
            if {$a != $b} {
                lset parent $a $b
            }
        }
    }
    set found {}
    for {set i 0} {$i < $count} {incr i} {
        lappend found [expr {[llength [lindex $layers $i]] ? [apply $root $parent $i] : -1}]
    }
    return $found
}

# net of a terminal: of the first shape on its layer that it touches
proc net_of {shapes nets terminal} {
    set box [lrange $terminal 1 4]
    foreach shape $shapes net $nets {
        if {$net >= 0 && [lindex $terminal 0] in [conductors_of [lindex $shape 0]]
                && [touching $box [lrange $shape 1 4]]} {
            return $net
        }
    }
    return -1
}
