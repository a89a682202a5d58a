# The arrays that the kit places: rows of a library's cells with its taps, stacked so that rows share rails

namespace eval qa::arrays {
    variable rows {}
    variable row {}
    variable x 0
    variable last_tap 0
    variable settings {}
}

# A new plan. cells is a dict of row cell -> width in sites. Rows hold at most row_sites sites, with a tap at site
# 0, at the end, and wherever the next cell would otherwise lie more than the tap pitch past the last tap.
proc qa::arrays::start {template cells row_sites} {
    variable rows {}
    variable row {}
    variable x 0
    variable last_tap 0
    variable settings
    set tap [dict get $template tap_cell]
    if {![dict exists $cells $tap]} {
        error "the tap cell $tap is not one of the library's row cells"
    }
    set pitch [dict get $template tap_pitch_sites]
    if {$row_sites < 2 * $pitch + [dict get $cells $tap]} {
        error "rows of $row_sites sites can't hold taps at the pitch of $pitch sites"
    }
    dict for {cell sites} $cells {
        if {$sites + 2 * [dict get $cells $tap] > $pitch} {
            error "$cell is $sites sites wide, too wide to stand between two taps at the pitch of $pitch sites"
        }
    }
    set fills [dict get $template fill_cells]
    foreach fill $fills {
        if {![dict exists $cells $fill]} {
            error "the fill cell $fill is not one of the library's row cells"
        }
    }
    set settings [dict create cells $cells tap $tap pitch $pitch row_sites $row_sites fills $fills]
}

proc qa::arrays::width {item} {
    variable settings
    return [dict get $settings cells [lindex $item 0]]
}

proc qa::arrays::is_tap {item} {
    variable settings
    return [expr {[lindex $item 0] eq [dict get $settings tap]}]
}

# puts item at the end of the row; returns the junction it makes, {left right}, or nothing
proc qa::arrays::put {item} {
    variable row
    variable x
    variable last_tap
    set made {}
    if {[llength $row]} {
        set made [list [list [lrange [lindex $row end] 0 1] $item]]
    }
    lappend row [list {*}$item $x]
    if {[qa::arrays::is_tap $item]} {
        set last_tap $x
    }
    set x [expr {$x + [qa::arrays::width $item]}]
    return $made
}

proc qa::arrays::tap_item {} {
    variable settings
    return [list [dict get $settings tap] N]
}

# whether item can follow the row's last item with no tap between
proc qa::arrays::fits {item} {
    variable row
    variable x
    variable last_tap
    variable settings
    if {![llength $row]} {
        return 0
    }
    set width [qa::arrays::width $item]
    set tap_sites [qa::arrays::width [qa::arrays::tap_item]]
    if {[qa::arrays::is_tap $item]} {
        return [expr {$x + $width <= [dict get $settings row_sites]}]
    }
    return [expr {$x + $width + $tap_sites <= [dict get $settings row_sites]
        && $x + $width - $last_tap <= [dict get $settings pitch]}]
}

# Makes room for item: a tap, or the row closed with a tap and a new one started with a tap. Returns the
# junctions made.
proc qa::arrays::room {item} {
    variable rows
    variable row
    variable x
    variable settings
    set made {}
    set tap [qa::arrays::tap_item]
    if {[llength $row] && $x + [qa::arrays::width $item] + [qa::arrays::width $tap] > [dict get $settings row_sites]} {
        if {![qa::arrays::is_tap [lindex $row end]]} {
            lappend made {*}[qa::arrays::put $tap]
        }
        lappend rows $row
        set row {}
        set x 0
    }
    lappend made {*}[qa::arrays::put $tap]
    return $made
}

# places item after the last one, with room made first where it doesn't fit; returns the junctions made
proc qa::arrays::place {item} {
    set made {}
    if {![qa::arrays::fits $item]} {
        set made [qa::arrays::room $item]
    }
    lappend made {*}[qa::arrays::put $item]
    return $made
}

# Places item to abut again, the row's last item, where item does not fit after it: again is placed once more
# after the room made. Returns the junctions made, or an error where the two and a tap are wider than the pitch.
proc qa::arrays::place_after {again item} {
    variable settings
    set tap_sites [qa::arrays::width [qa::arrays::tap_item]]
    if {[qa::arrays::width $again] + [qa::arrays::width $item] + $tap_sites > [dict get $settings pitch]} {
        error "too wide"
    }
    set made [qa::arrays::room $item]
    lappend made {*}[qa::arrays::put $again]
    lappend made {*}[qa::arrays::put $item]
    return $made
}

# Two rows with the tap cell at exactly the template's pitch, at sites 0, P and 2P, and the library's other cells
# between, in turn, padded with fills. They come before any other row.
proc qa::arrays::pitch_rows {template cells} {
    variable rows
    set tap [dict get $template tap_cell]
    set pitch [dict get $template tap_pitch_sites]
    set fills [lsort -command [list qa::arrays::wider_first $cells] [dict get $template fill_cells]]
    foreach fill $fills {
        if {![dict exists $cells $fill]} {
            error "the fill cell $fill is not one of the library's row cells"
        }
    }
    if {[dict get $cells [lindex $fills end]] != 1} {
        error "the template's fill cells have no one-site cell, so a gap between taps can't always be filled"
    }
    set others [lsort [lmap cell [dict keys $cells] {expr {$cell eq $tap ? [continue] : $cell}}]]
    set next 0
    foreach copy {0 1} {
        set row {}
        set x 0
        foreach stop [list $pitch [expr {2 * $pitch}] {}] {
            lappend row [list $tap N $x]
            set x [expr {$x + [dict get $cells $tap]}]
            if {$stop eq ""} {
                break
            }
            if {$x > $stop} {
                error "the tap cell is wider than the tap pitch"
            }
            # the library's cells in turn while they fit, then fills
            for {set tries 0} {$tries < [llength $others]} {incr tries} {
                set cell [lindex $others $next]
                if {$x + [dict get $cells $cell] > $stop} {
                    break
                }
                lappend row [list $cell N $x]
                set x [expr {$x + [dict get $cells $cell]}]
                set next [expr {($next + 1) % [llength $others]}]
                set tries -1
            }
            foreach fill $fills {
                while {$x + [dict get $cells $fill] <= $stop} {
                    lappend row [list $fill N $x]
                    set x [expr {$x + [dict get $cells $fill]}]
                }
            }
        }
        lappend rows $row
    }
}

proc qa::arrays::wider_first {cells first second} {
    return [expr {[dict get $cells $second] - [dict get $cells $first]}]
}

# The rows placed so far, each a list of {cell N|FN site}, all of one length and each ended with a tap. A short
# row is filled out with the template's fills and taps, because ragged row ends leave n-well tongues that no
# placed block has. With cap set, a last row of taps and fills is added, so that every row of junctions meets a
# row on both its rails.
proc qa::arrays::finish {{cap 0}} {
    variable rows
    variable row
    variable x
    variable last_tap
    variable settings
    if {[llength $row]} {
        if {![qa::arrays::is_tap [lindex $row end]]} {
            qa::arrays::put [qa::arrays::tap_item]
        }
        lappend rows $row
        set row {}
    }
    set length 0
    foreach placed $rows {
        set end [lindex $placed end]
        set length [expr {max($length, [lindex $end 2] + [qa::arrays::width $end])}]
    }
    set tap [qa::arrays::tap_item]
    set tap_sites [qa::arrays::width $tap]
    set fills [lsort -command [list qa::arrays::wider_first [dict get $settings cells]] [dict get $settings fills]]
    if {$cap} {
        lappend rows [list [list {*}$tap 0]]
    }
    set squared {}
    foreach placed $rows {
        set row $placed
        set end [lindex $row end]
        set x [expr {[lindex $end 2] + [qa::arrays::width $end]}]
        set last_tap [lindex $end 2]
        while {$x < $length} {
            set room [expr {$length - $tap_sites - $x}]
            set fill ""
            foreach candidate $fills {
                set width [qa::arrays::width [list $candidate N]]
                if {$width <= $room && $x + $width - $last_tap <= [dict get $settings pitch]} {
                    set fill $candidate
                    break
                }
            }
            if {$fill eq ""} {
                qa::arrays::put $tap
            } else {
                qa::arrays::put [list $fill N]
            }
        }
        lappend squared $row
    }
    set rows $squared
    set row {}
    set x 0
    set last_tap 0
    return $rows
}

# The junctions of rows: for each two abutting items, {{cell orient} {cell orient}} as placed in an N row
proc qa::arrays::junctions {rows} {
    set result {}
    foreach row $rows {
        for {set i 0} {$i < [llength $row] - 1} {incr i} {
            lappend result [list [lrange [lindex $row $i] 0 1] [lrange [lindex $row $i+1] 0 1]]
        }
    }
    return $result
}

# Places every item once, in order, in rows of their own
proc qa::arrays::place_all {items} {
    variable rows
    variable row
    variable x
    if {[llength $row]} {
        qa::arrays::finish
    }
    foreach item $items {
        qa::arrays::place $item
    }
    qa::arrays::finish
}

# An item's profile towards its right neighbour and towards its left, from the ids of the cells' sides
proc qa::arrays::facing {ids item} {
    lassign $item cell orient
    if {$orient eq "N"} {
        return [list [dict get $ids [list $cell right]] [dict get $ids [list $cell left]]]
    }
    return [list [dict get $ids [list $cell left]] [dict get $ids [list $cell right]]]
}

# The key of a junction: the two items in exact mode, and in profile mode the two facing profiles, lower first,
# because a junction and its mirror image are one check
proc qa::arrays::key {ids left right} {
    if {$ids eq ""} {
        return [list $left $right]
    }
    set p [lindex [qa::arrays::facing $ids $left] 0]
    set q [lindex [qa::arrays::facing $ids $right] 1]
    return [expr {$p <= $q ? [list $p $q] : [list $q $p]}]
}

# Places items so that every wanted junction is made once: with ids "" every ordered pair of items (exact
# mode), otherwise every two edge profiles of the items (profile mode). Each next item is one whose junction
# with the last is still wanted and that fits without a tap first if there is one. In exact mode it is the one
# with most wanted junctions left after it; in profile mode the first whose far side still has some, because a
# library of hundreds of profiles can't afford the search. Returns {wanted lost}: the number of junctions
# wanted, and those that no legal row holds (two cells and a tap wider than the tap pitch).
proc qa::arrays::cover {items ids} {
    set wanted [dict create]
    # exact mode: item -> its wanted right neighbours; profile mode: profile -> its wanted partners
    set next [dict create]
    set by_left [dict create]
    set by_right [dict create]
    if {$ids eq ""} {
        foreach left $items {
            foreach right $items {
                dict set wanted [list $left $right] 1
                dict lappend next $left $right
            }
        }
    } else {
        # the narrowest item of each pair of facing profiles stands for the others
        set profiles {}
        foreach item [lsort -command qa::arrays::narrow_first $items] {
            lassign [qa::arrays::facing $ids $item] right left
            if {![dict exists $by_left $left $right]} {
                dict set by_left $left $right $item
            }
            if {![dict exists $by_right $right]} {
                dict set by_right $right $item
            }
            lappend profiles $left $right
        }
        set profiles [lsort -integer -unique $profiles]
        foreach p $profiles {
            foreach q $profiles {
                dict set next $p $q 1
                if {$p <= $q} {
                    dict set wanted [list $p $q] 1
                }
            }
        }
    }
    set count [dict size $wanted]
    set lost {}
    set current ""
    while {[dict size $wanted]} {
        if {$ids eq ""} {
            lassign [qa::arrays::choose_exact $current $next] choice fitting
        } else {
            lassign [qa::arrays::choose_profile $current $ids $next $by_left] choice fitting
        }

        if {$choice eq ""} {
            # a new chain, from the item or profile with most wanted junctions left
            set best 0
            dict for {from partners} $next {
                if {[llength $partners] > $best} {
                    set best [llength $partners]
                    set start $from
                }
            }
            set choice [expr {$ids eq "" ? $start : [dict get $by_right $start]}]
            set made [qa::arrays::place $choice]
        } elseif {$fitting} {
            set made [qa::arrays::place $choice]
        } elseif {[catch {qa::arrays::place_after $current $choice} made]} {
            lappend lost [list $current $choice]
            qa::arrays::forget $ids wanted next [qa::arrays::key $ids $current $choice]
            continue
        }
        foreach junction $made {
            qa::arrays::forget $ids wanted next [qa::arrays::key $ids {*}$junction]
        }
        set current $choice
    }
    return [list $count $lost]
}

# {item fits}: of the current item's wanted right neighbours, one that fits without a tap first if any, and
# among those the one with most wanted neighbours of its own
proc qa::arrays::choose_exact {current next} {
    if {$current eq "" || ![dict exists $next $current]} {
        return {"" 0}
    }
    set choice ""
    set best -1
    set fitting 0
    foreach candidate [dict get $next $current] {
        set fit [qa::arrays::fits $candidate]
        set score [expr {[dict exists $next $candidate] ? [llength [dict get $next $candidate]] : 0}]
        if {$candidate eq $current} {
            incr score -1
        }
        if {($fit && !$fitting) || ($fit == $fitting && $score > $best)} {
            set choice $candidate
            set best $score
            set fitting $fit
        }
    }
    return [list $choice $fitting]
}

# {item fits}: an item whose near profile is still wanted beside the current item's far profile, the first
# that fits and leads on to a profile with wanted partners left, else the first that fits, else the first
proc qa::arrays::choose_profile {current ids next by_left} {
    if {$current eq ""} {
        return {"" 0}
    }
    set p [lindex [qa::arrays::facing $ids $current] 0]
    if {![dict exists $next $p]} {
        return {"" 0}
    }
    set first ""
    set first_fitting ""
    dict for {q unused} [dict get $next $p] {
        dict for {r candidate} [dict get $by_left $q] {
            if {$first eq ""} {
                set first $candidate
            }
            if {![qa::arrays::fits $candidate]} {
                continue
            }
            if {$first_fitting eq ""} {
                set first_fitting $candidate
            }
            set left [expr {[dict exists $next $r] ? [dict size [dict get $next $r]] : 0}]
            if {$r == $p || $r == $q} {
                incr left -1
            }
            if {$left > 0} {
                return [list $candidate 1]
            }
        }
    }
    if {$first_fitting ne ""} {
        return [list $first_fitting 1]
    }
    return [list $first 0]
}

# a junction made: no longer wanted
proc qa::arrays::forget {ids wanted_name next_name key} {
    upvar 1 $wanted_name wanted $next_name next
    if {![dict exists $wanted $key]} {
        return
    }
    dict unset wanted $key
    lassign $key p q
    if {$ids eq ""} {
        set rights [dict get $next $p]
        set at [lsearch -exact $rights $q]
        set rights [lreplace $rights $at $at]
        if {[llength $rights]} {
            dict set next $p $rights
        } else {
            dict unset next $p
        }
        return
    }
    foreach {a b} [list $p $q $q $p] {
        if {[dict exists $next $a $b]} {
            dict unset next $a $b
            if {![dict size [dict get $next $a]]} {
                dict unset next $a
            }
        }
    }
}

proc qa::arrays::narrow_first {first second} {
    set difference [expr {[qa::arrays::width $first] - [qa::arrays::width $second]}]
    if {$difference} {
        return $difference
    }
    return [string compare $first $second]
}

# Row r stands at y = r * height, in N where r is even and FS where it is odd, so that rows 2k and 2k+1 share
# VPWR and rows 2k+1 and 2k+2 share VGND. Returns a dict of instance id -> dict of cell, row, orient (the
# placed orientation: N, FN, FS or S), x and y of its lower left corner, and width, all in nm.
proc qa::arrays::instances {rows widths template} {
    set site [qa::tnm $template site_width]
    set height [qa::tnm $template row_height]
    set result [dict create]
    set r 0
    foreach row $rows {
        set k 0
        foreach item $row {
            lassign $item cell orient sites
            if {$r % 2} {
                set orient [dict get {N FS FN S} $orient]
            }
            dict set result r${r}_$k [dict create cell $cell row $r orient $orient x [expr {$sites * $site}] \
                y [expr {$r * $height}] width [expr {[dict get $widths $cell] * $site}]]
            incr k
        }
        incr r
    }
    return $result
}

# Magic's transform {a b c d e f} that puts a cell with boundary bbox (nm) in orient with its boundary's lower
# left at (x, y), in Magic's units of unit nm
proc qa::arrays::transform {bbox orient x y unit} {
    lassign $bbox bx1 by1 bx2 by2
    switch -- $orient {
        N { set t [list 1 0 [expr {$x - $bx1}] 0 1 [expr {$y - $by1}]] }
        FN { set t [list -1 0 [expr {$x + $bx2}] 0 1 [expr {$y - $by1}]] }
        FS { set t [list 1 0 [expr {$x - $bx1}] 0 -1 [expr {$y + $by2}]] }
        S { set t [list -1 0 [expr {$x + $bx2}] 0 -1 [expr {$y + $by2}]] }
        default { error "no orientation $orient" }
    }
    lassign $t a b c d e f
    if {$c % $unit || $f % $unit} {
        error "a placement at ($x, $y) nm is off Magic's unit of $unit nm"
    }
    return [list $a $b [expr {$c / $unit}] $d $e [expr {$f / $unit}]]
}

# writes the array as a Magic cell of uses; returns instance id -> transform in Magic's units
proc qa::arrays::write_mag {path top instances geometries tech unit} {
    set transforms [dict create]
    set handle [open $path w]
    puts $handle "magic\ntech $tech\nmagscale 1 2\ntimestamp 0"
    dict for {id instance} $instances {
        set cell [dict get $instance cell]
        set bbox [dict get $geometries $cell bbox]
        set transform [qa::arrays::transform $bbox [dict get $instance orient] [dict get $instance x] [dict get $instance y] $unit]
        dict set transforms $id $transform
        puts $handle "use $cell $id\ntimestamp 0\ntransform $transform"
        puts $handle "box [join [lmap value $bbox {expr {$value / $unit}}]]"
    }
    puts $handle "<< end >>"
    close $handle
    return $transforms
}
