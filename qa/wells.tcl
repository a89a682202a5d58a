# Well and tap geometry in integer nm: gaps in a well band, and tap reach as Magic's LU.2 and LU.3 measure it

namespace eval qa::wells {}

# Raises an error unless rect is {x1 y1 x2 y2} in whole nm with x1 < x2 and y1 < y2. A leading zero is refused,
# because expr would read 010 as octal.
proc qa::wells::check_rect {rect what} {
    if {[llength $rect] != 4} {
        error "$what {$rect} is not a rectangle {x1 y1 x2 y2}"
    }
    foreach value $rect {
        if {![regexp {^-?(0|[1-9][0-9]*)$} $value]} {
            error "$what {$rect} is not in whole nm ('$value')"
        }
    }
    lassign $rect x1 y1 x2 y2
    if {$x1 >= $x2 || $y1 >= $y2} {
        error "$what {$rect} does not have x1 < x2 and y1 < y2"
    }
}

proc qa::wells::check_point {point what} {
    if {[llength $point] != 2} {
        error "$what {$point} is not a point {x y}"
    }
    foreach value $point {
        if {![regexp {^-?(0|[1-9][0-9]*)$} $value]} {
            error "$what {$point} is not in whole nm ('$value')"
        }
    }
}

# The parts of band that no rectangle of rects covers, as rectangles sorted by x1 and then y1. A gap that is a
# rectangle comes back as one rectangle; any other gap is cut into rectangles at the x where its height changes.
proc qa::wells::uncovered {band rects} {
    qa::wells::check_rect $band "the band"
    foreach rect $rects {
        qa::wells::check_rect $rect "the rectangle"
    }
    return [qa::wells::gaps $band $rects]
}

# uncovered, on rectangles already checked
proc qa::wells::gaps {band rects} {
    lassign $band bx1 by1 bx2 by2

    # clip to the band
    set clipped {}
    set edges [list $bx1 $bx2]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set x1 [expr {max($x1, $bx1)}]
        set y1 [expr {max($y1, $by1)}]
        set x2 [expr {min($x2, $bx2)}]
        set y2 [expr {min($y2, $by2)}]
        if {$x1 < $x2 && $y1 < $y2} {
            lappend clipped [list $x1 $y1 $x2 $y2]
            lappend edges $x1 $x2
        }
    }
    set clipped [lsort -integer -index 0 $clipped]
    set edges [lsort -integer -unique $edges]

    # Sweep slabs from left to right. A hole of the same y limits as in the slab before extends the open
    # rectangle; any other closes it.
    set active {}
    set next 0
    set open [dict create]
    set found {}
    foreach xa [lrange $edges 0 end-1] {
        set kept {}
        foreach rect $active {
            if {[lindex $rect 2] > $xa} {
                lappend kept $rect
            }
        }
        set active $kept
        while {$next < [llength $clipped] && [lindex $clipped $next 0] <= $xa} {
            lappend active [lindex $clipped $next]
            incr next
        }

        set holes {}
        set y $by1
        foreach rect [lsort -integer -index 1 $active] {
            lassign $rect x1 y1 x2 y2
            if {$y1 > $y} {
                lappend holes [list $y $y1]
            }
            if {$y2 > $y} {
                set y $y2
            }
        }
        if {$y < $by2} {
            lappend holes [list $y $by2]
        }

        set still [dict create]
        foreach hole $holes {
            if {[dict exists $open $hole]} {
                dict set still $hole [dict get $open $hole]
                dict unset open $hole
            } else {
                dict set still $hole $xa
            }
        }
        dict for {hole start} $open {
            lappend found [list $start [lindex $hole 0] $xa [lindex $hole 1]]
        }
        set open $still
    }
    dict for {hole start} $open {
        lappend found [list $start [lindex $hole 0] $bx2 [lindex $hole 1]]
    }
    return [lsort -integer -index 0 [lsort -integer -index 1 $found]]
}

# Whether squares of half-side r about the contact centres cover every point of part, the squares closed as
# Magic's grow is (a point exactly r from a centre is covered).
proc qa::wells::covered {part contacts r} {
    qa::wells::check_rect $part "the part"
    foreach contact $contacts {
        qa::wells::check_point $contact "the contact centre"
    }
    if {![regexp {^(0|[1-9][0-9]*)$} $r]} {
        error "the reach '$r' is not a whole number of nm at or above 0"
    }
    return [qa::wells::covers $part $contacts $r]
}

# covered, on values already checked: slabs cut at the squares' y limits, then the x intervals of each slab
proc qa::wells::covers {part contacts r} {
    lassign $part px1 py1 px2 py2
    set squares {}
    set cuts [list $py1 $py2]
    foreach contact $contacts {
        lassign $contact cx cy
        set x1 [expr {$cx - $r}]
        set y1 [expr {$cy - $r}]
        set x2 [expr {$cx + $r}]
        set y2 [expr {$cy + $r}]
        if {$x1 < $px2 && $x2 > $px1 && $y1 < $py2 && $y2 > $py1} {
            lappend squares [list $x1 $y1 $x2 $y2]
            if {$y1 > $py1} {
                lappend cuts $y1
            }
            if {$y2 < $py2} {
                lappend cuts $y2
            }
        }
    }
    set squares [lsort -integer -index 0 $squares]
    set cuts [lsort -integer -unique $cuts]

    foreach ya [lrange $cuts 0 end-1] yb [lrange $cuts 1 end] {
        set x $px1
        foreach square $squares {
            lassign $square x1 y1 x2 y2
            if {$y1 > $ya || $y2 < $yb} {
                continue
            }
            if {$x1 > $x} {
                return 0
            }
            if {$x2 > $x} {
                set x $x2
                if {$x >= $px2} {
                    break
                }
            }
        }
        if {$x < $px2} {
            return 0
        }
    }
    return 1
}

# The least whole r in nm at which squares of half-side r about the contact centres cover part: the distance of
# the part's worst point from its nearest tap contact, as Magic's square grow measures it. Where the true figure
# is a half nm (two centres an odd number of nm apart), this rounds it up.
proc qa::wells::reach {part contacts} {
    qa::wells::check_rect $part "the part"
    if {![llength $contacts]} {
        error "the part {$part} has no tap contact in its well, so its distance from a tap can't be measured"
    }
    foreach contact $contacts {
        qa::wells::check_point $contact "the contact centre"
    }
    lassign $part px1 py1 px2 py2

    # one contact alone covers the part at its distance to the far corner
    set high ""
    foreach contact $contacts {
        lassign $contact cx cy
        set far [expr {max(abs($cx - $px1), abs($cx - $px2), abs($cy - $py1), abs($cy - $py2))}]
        if {$high eq "" || $far < $high} {
            set high $far
        }
    }

    # contacts farther than that from the part can't help
    set near {}
    foreach contact $contacts {
        lassign $contact cx cy
        set gap [expr {max($px1 - $cx, $cx - $px2, $py1 - $cy, $cy - $py2, 0)}]
        if {$gap <= $high} {
            lappend near $contact
        }
    }

    # every corner must be covered
    set low 0
    foreach corner [list [list $px1 $py1] [list $px2 $py1] [list $px1 $py2] [list $px2 $py2]] {
        lassign $corner x y
        set nearest $high
        foreach contact $near {
            lassign $contact cx cy
            set nearest [expr {min($nearest, max(abs($cx - $x), abs($cy - $y)))}]
        }
        set low [expr {max($low, $nearest)}]
    }

    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[qa::wells::covers $part $near $middle]} {
            set high $middle
        } else {
            set low [expr {$middle + 1}]
        }
    }
    return $low
}
