# Edge profiles: the shapes of a cell's side that a neighbour from the same library can reach

namespace eval qa::profiles {}

# A side's shapes in edge coordinates: x is the distance inward from the side (negative beyond it), y is measured
# from the cell's bottom. side is left or right, of the cell as drawn (orientation N).
proc qa::profiles::side_rects {geometry side} {
    lassign [dict get $geometry bbox] bx1 by1 bx2 by2
    set result [dict create]
    dict for {type rects} [dict get $geometry rects] {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$side eq "left"} {
                set near [expr {$x1 - $bx1}]
                set far [expr {$x2 - $bx1}]
            } else {
                set near [expr {$bx2 - $x2}]
                set far [expr {$bx2 - $x1}]
            }
            dict lappend result $type [list $near [expr {$y1 - $by1}] $far [expr {$y2 - $by1}]]
        }
    }
    return $result
}

# The reach of each type: for each height step (unit nm, counted from the lowest shape), how close to the side
# a shape of the type must come before some shape of the library's other sides can fall within a spacing rule
# of it. envelope is type -> list over the steps of the least distance of the type from a side over every side
# of the library (none where no side has the type), negative where a shape reaches past the side; spacing is
# {first second} -> nm, the same either way round. Returns type -> list over the steps of the reach (0 where
# nothing can be reached).
proc qa::profiles::reach {envelope spacing unit count} {
    set reach [dict create]
    dict for {pair distance} $spacing {
        lassign $pair first second
        if {$distance <= 0 || ![dict exists $envelope $second]} {
            continue
        }
        set steps [expr {($distance + $unit - 1) / $unit}]
        set row [expr {[dict exists $reach $first] ? [dict get $reach $first] : [lrepeat $count 0]}]
        set y 0
        foreach least [dict get $envelope $second] {
            if {$least ne "none" && $least < $distance} {
                set value [expr {$distance - $least}]
                # a shape whose step lies within the rule's distance of step y sees this one
                set last [expr {min($y + $steps, $count - 1)}]
                for {set k [expr {max($y - $steps, 0)}]} {$k <= $last} {incr k} {
                    if {[lindex $row $k] < $value} {
                        lset row $k $value
                    }
                }
            }
            incr y
        }
        dict set reach $first $row
    }
    return $reach
}

# type -> list over the height steps of the least distance from a side, over every side of every cell, negative
# past the side; shapes at or beyond the widest spacing rule can reach nothing and are left out
proc qa::profiles::envelope {sides unit lowest count farthest} {
    set envelope [dict create]
    foreach side $sides {
        dict for {type rects} $side {
            set row [expr {[dict exists $envelope $type] ? [dict get $envelope $type] : [lrepeat $count none]}]
            foreach rect $rects {
                lassign $rect near y1 far y2
                set distance $near
                if {$distance >= $farthest} {
                    continue
                }
                for {set y [expr {($y1 - $lowest) / $unit}]} {$y < ($y2 - $lowest) / $unit} {incr y} {
                    set old [lindex $row $y]
                    if {$old eq "none" || $old > $distance} {
                        lset row $y $distance
                    }
                }
            }
            dict set envelope $type $row
        }
    }
    return $envelope
}

# A side's profile: its shapes that some side of the library can reach, clipped to the type's widest reach
# and written as the union of each type's shapes in horizontal strips, so that equal shapes cut differently
# give the same text.
proc qa::profiles::profile {side reach unit lowest} {
    set profile {}
    foreach type [lsort [dict keys $side]] {
        if {![dict exists $reach $type]} {
            continue
        }
        set row [dict get $reach $type]
        set widest [tcl::mathfunc::max {*}$row]
        set kept {}
        foreach rect [dict get $side $type] {
            lassign $rect near y1 far y2
            set distance $near
            if {$distance >= $widest} {
                continue
            }
            for {set y [expr {($y1 - $lowest) / $unit}]} {$y < ($y2 - $lowest) / $unit} {incr y} {
                if {$distance < [lindex $row $y]} {
                    lappend kept [list $near $y1 [expr {min($far, $widest)}] $y2]
                    break
                }
            }
        }
        if {[llength $kept]} {
            lappend profile $type [qa::profiles::strips $kept]
        }
    }
    return $profile
}

# the union of rectangles as horizontal strips {y1 y2 {{x1 x2} ...}}, equal strips above each other merged
proc qa::profiles::strips {rects} {
    set ys {}
    foreach rect $rects {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -integer -unique $ys]
    set strips {}
    for {set i 0} {$i < [llength $ys] - 1} {incr i} {
        set bottom [lindex $ys $i]
        set top [lindex $ys $i+1]
        set spans {}
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$y1 <= $bottom && $y2 >= $top} {
                lappend spans [list $x1 $x2]
            }
        }
        set merged {}
        foreach span [lsort -integer -index 0 $spans] {
            if {[llength $merged] && [lindex $merged end 1] >= [lindex $span 0]} {
                lset merged end 1 [expr {max([lindex $merged end 1], [lindex $span 1])}]
            } else {
                lappend merged $span
            }
        }
        if {![llength $merged]} {
            continue
        }
        if {[llength $strips] && [lindex $strips end 1] == $bottom && [lindex $strips end 2] eq $merged} {
            lset strips end 1 $top
        } else {
            lappend strips [list $bottom $top $merged]
        }
    }
    return $strips
}

# Every side's profile id: returns a dict of {cell left|right} -> id, ids counted from 0 in the order of
# their first side (cells sorted by name, left before right), and the number of distinct profiles.
proc qa::profiles::classify {geometries spacing unit} {
    set sides [dict create]
    foreach cell [lsort [dict keys $geometries]] {
        foreach which {left right} {
            dict set sides [list $cell $which] [qa::profiles::side_rects [dict get $geometries $cell] $which]
        }
    }
    set lowest 0
    set highest 0
    dict for {key side} $sides {
        dict for {type rects} $side {
            foreach rect $rects {
                set lowest [expr {min($lowest, [lindex $rect 1])}]
                set highest [expr {max($highest, [lindex $rect 3])}]
            }
        }
    }
    set count [expr {($highest - $lowest) / $unit + 1}]
    set farthest [tcl::mathfunc::max 0 {*}[dict values $spacing]]
    set envelope [qa::profiles::envelope [dict values $sides] $unit $lowest $count $farthest]
    set reach [qa::profiles::reach $envelope $spacing $unit $count]
    set ids [dict create]
    set known [dict create]
    dict for {key side} $sides {
        set text [qa::profiles::profile $side $reach $unit $lowest]
        if {![dict exists $known $text]} {
            dict set known $text [dict size $known]
        }
        dict set ids $key [dict get $known $text]
    }
    return [list $ids [dict size $known]]
}
