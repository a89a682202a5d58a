# QA kit: the arrays' rows, their junctions, and where each instance lands
source qa/kit.tcl
source qa/mag.tcl
source qa/arrays.tcl

namespace eval arrays_test {
    # a made-up library: cell -> width in sites
    variable cells {tap 1 fill_1 1 fill_2 2 inv 2 nand 3 aoi 4 decap 8 buf 3}
    # cells whose any two and a tap fit a pitch of 10 sites
    variable narrow {tap 1 fill_1 1 fill_2 2 inv 4 nand 3}
    # cells of which some two and a tap don't fit a pitch of 10 sites
    variable wide {tap 1 fill_1 1 fill_2 2 big 8 mid 5}
    # every planning run is held to this many Tcl commands, so a loop that never ends fails the case
    variable command_limit 5000000
}

proc arrays_test::template {pitch} {
    return [dict create tap_cell tap fill_cells {fill_1 fill_2} tap_pitch_sites $pitch site_width 0.46 row_height 2.38]
}

proc arrays_test::items {cells} {
    set items {}
    foreach cell [lsort [dict keys $cells]] {
        lappend items [list $cell N] [list $cell FN]
    }
    return $items
}

# Plans the arrays as qa::build_arrays does, in an interpreter of its own held to a count of commands: returns
# a dict of rows, wanted and lost. With cap 1 the plan ends with a row of taps and fills.
proc arrays_test::plan {template cells ids {cap 0}} {
    variable command_limit
    set child [interp create]
    try {
        $child eval [list cd [pwd]]
        $child eval {source qa/kit.tcl; source qa/arrays.tcl}
        $child limit commands -value [expr {[$child eval info cmdcount] + $command_limit}]
        set script {
            qa::arrays::start $template $cells [expr {16 * [dict get $template tap_pitch_sites]}]
            qa::arrays::pitch_rows $template $cells
            qa::arrays::place_all $items
            lassign [qa::arrays::cover $items $ids] wanted lost
            set rows [qa::arrays::finish $cap]
            dict create rows $rows wanted $wanted lost $lost
        }
        $child eval [list set template $template]
        $child eval [list set cells $cells]
        $child eval [list set items [arrays_test::items $cells]]
        $child eval [list set ids $ids]
        $child eval [list set cap $cap]
        return [$child eval $script]
    } finally {
        interp delete $child
    }
}

# Raises an error unless every row starts with a tap at site 0, ends with a tap, holds its items in site order
# with no gap or overlap, keeps its taps at most the pitch apart, and all rows have one length
proc arrays_test::check_rows {rows cells pitch} {
    set length ""
    set r 0
    foreach row $rows {
        lassign [lindex $row 0] cell orient site
        if {$cell ne "tap" || $site != 0} {
            error "row $r starts with $cell at site $site"
        }
        if {[lindex $row end 0] ne "tap"} {
            error "row $r ends with [lindex $row end 0]"
        }
        set x 0
        set last_tap 0
        foreach item $row {
            lassign $item cell orient site
            if {$site != $x} {
                error "row $r: $cell stands at site $site, where the row has reached site $x"
            }
            if {$orient ni {N FN}} {
                error "row $r: $cell stands in $orient"
            }
            if {$cell eq "tap"} {
                if {$site - $last_tap > $pitch} {
                    error "row $r: taps at sites $last_tap and $site lie more than $pitch sites apart"
                }
                set last_tap $site
            }
            incr x [dict get $cells $cell]
        }
        if {$length eq ""} {
            set length $x
        } elseif {$x != $length} {
            error "row $r is $x sites long and row 0 $length"
        }
        incr r
    }
}

proc arrays_test::tap_sites {row} {
    return [lmap item $row {expr {[lindex $item 0] eq "tap" ? [lindex $item 2] : [continue]}}]
}

# an item's profile towards its right neighbour and towards its left, worked out here rather than by the kit
proc arrays_test::sides {ids item} {
    lassign $item cell orient
    set left [dict get $ids [list $cell left]]
    set right [dict get $ids [list $cell right]]
    return [expr {$orient eq "N" ? [list $right $left] : [list $left $right]}]
}

# pitch rows
case qa_arrays/pitch_rows {
    foreach pitch {65 66} {
        set template [arrays_test::template $pitch]
        qa::arrays::start $template $arrays_test::cells [expr {16 * $pitch}]
        qa::arrays::pitch_rows $template $arrays_test::cells
        set rows $qa::arrays::rows
        expect {[llength $rows] == 2} "[llength $rows] pitch rows"
        arrays_test::check_rows $rows $arrays_test::cells $pitch
        foreach row $rows {
            set taps [arrays_test::tap_sites $row]
            expect {$taps eq [list 0 $pitch [expr {2 * $pitch}]]} "pitch $pitch: taps at $taps"
            set last [lindex $row end]
            expect {[lindex $last 2] + [dict get $arrays_test::cells [lindex $last 0]] == 2 * $pitch + 1}
            foreach item $row {
                expect {[lindex $item 1] eq "N"} "pitch rows stand in N: $item"
            }
        }
        # every cell of the library stands in the pitch rows
        set placed [lsort -unique [lmap item [concat {*}$rows] {lindex $item 0}]]
        expect {$placed eq [lsort [dict keys $arrays_test::cells]]} $placed
    }
}

# a one-site fill is needed to pad any gap
case qa_arrays/pitch_rows_no_one_site_fill {
    set cells [dict replace $arrays_test::cells fill_1 3]
    set template [arrays_test::template 65]
    qa::arrays::start $template $cells 1040
    expect_error "*no one-site cell*" {qa::arrays::pitch_rows $template $cells}
}

case qa_arrays/cell_too_wide_for_pitch {
    expect_error "*decap is 8 sites wide, too wide to stand between two taps at the pitch of 9 sites*" {
        qa::arrays::start [arrays_test::template 9] $arrays_test::cells 144
    }
    qa::arrays::start [arrays_test::template 10] $arrays_test::cells 160
}

# exact mode: every ordered pair of items in N and FN
proc arrays_test::exact {cells pitch} {
    set plan [arrays_test::plan [arrays_test::template $pitch] $cells ""]
    set rows [dict get $plan rows]
    set made [dict create]
    foreach junction [qa::arrays::junctions $rows] {
        dict set made $junction 1
    }
    set items [arrays_test::items $cells]
    set missing {}
    foreach left $items {
        foreach right $items {
            if {![dict exists $made [list $left $right]]} {
                lappend missing [list $left $right]
            }
        }
    }
    expect {![llength $missing]} "pitch $pitch: [llength $missing] junctions not made, as [lrange $missing 0 4]"
    expect {[dict get $plan wanted] == [llength $items] ** 2}
    expect {[dict get $plan lost] eq ""} [dict get $plan lost]
    # the pitch rows come first; finish lengthens them past their third tap
    foreach row [lrange $rows 0 1] {
        expect {[lrange [arrays_test::tap_sites $row] 0 2] eq [list 0 $pitch [expr {2 * $pitch}]]}
    }
    return $rows
}

case qa_arrays/exact_every_pair {
    arrays_test::exact $arrays_test::cells 65
}

case qa_arrays/exact_every_pair_tight_pitch {
    arrays_test::exact $arrays_test::narrow 10
    # two of the widest and a tap fill the pitch exactly
    arrays_test::exact $arrays_test::narrow 9
}

# The rows of each plan: a tap at site 0 and at the end, items in site order with no gap, taps at most the pitch
# apart, and one length. Each library is planned in exact mode and in profile mode with a profile a side.
case qa_arrays/rows_shape {
    foreach {cells pitch} [list $arrays_test::cells 65 $arrays_test::narrow 10 $arrays_test::narrow 9 $arrays_test::wide 10] {
        set ids [dict create]
        set id 0
        foreach cell [lsort [dict keys $cells]] {
            dict set ids [list $cell left] [incr id]
            dict set ids [list $cell right] [incr id]
        }
        foreach mode [list "" $ids] {
            set rows [dict get [arrays_test::plan [arrays_test::template $pitch] $cells $mode] rows]
            if {[catch {arrays_test::check_rows $rows $cells $pitch} problem]} {
                error "[dict keys $cells] at pitch $pitch in [expr {$mode eq "" ? "exact" : "profile"}] mode: $problem"
            }
        }
    }
}

# two cells and a tap wider than the pitch: those junctions are lost, every other one is made
case qa_arrays/exact_lost {
    set cells $arrays_test::wide
    set pitch 10
    set plan [arrays_test::plan [arrays_test::template $pitch] $cells ""]
    set rows [dict get $plan rows]
    set made [dict create]
    foreach junction [qa::arrays::junctions $rows] {
        dict set made $junction 1
    }
    set expected {}
    set missing {}
    foreach left [arrays_test::items $cells] {
        foreach right [arrays_test::items $cells] {
            set fits [expr {[dict get $cells [lindex $left 0]] + [dict get $cells [lindex $right 0]] + 1 <= $pitch
                || "tap" in [list [lindex $left 0] [lindex $right 0]]}]
            if {!$fits} {
                lappend expected [list $left $right]
            } elseif {![dict exists $made [list $left $right]]} {
                lappend missing [list $left $right]
            }
        }
    }
    expect {[llength $expected] == 24}
    expect {[lsort [dict get $plan lost]] eq [lsort $expected]} "lost: [dict get $plan lost]"
    expect {![llength $missing]} "not made and not lost: $missing"
}

# profile mode: every unordered pair of profiles met
proc arrays_test::profile_pairs {cells ids pitch} {
    set plan [arrays_test::plan [arrays_test::template $pitch] $cells $ids]
    set rows [dict get $plan rows]
    set met [dict create]
    foreach junction [qa::arrays::junctions $rows] {
        lassign $junction left right
        set p [lindex [arrays_test::sides $ids $left] 0]
        set q [lindex [arrays_test::sides $ids $right] 1]
        dict set met [lsort -integer [list $p $q]] 1
    }
    set lost [dict create]
    foreach junction [dict get $plan lost] {
        lassign $junction left right
        set p [lindex [arrays_test::sides $ids $left] 0]
        set q [lindex [arrays_test::sides $ids $right] 1]
        dict set lost [lsort -integer [list $p $q]] 1
    }
    set profiles [lsort -integer -unique [dict values $ids]]
    set missing {}
    foreach p $profiles {
        foreach q $profiles {
            if {$p <= $q && ![dict exists $met [list $p $q]] && ![dict exists $lost [list $p $q]]} {
                lappend missing [list $p $q]
            }
        }
    }
    expect {![llength $missing]} "pairs of profiles neither met nor lost: $missing"
    set count [llength $profiles]
    expect {[dict get $plan wanted] == $count * ($count + 1) / 2} "wanted [dict get $plan wanted] of $count profiles"
    return [list [dict keys $lost] $met]
}

case qa_arrays/profiles_every_pair {
    set ids {
        {tap left} 0 {tap right} 0 {fill_1 left} 0 {fill_1 right} 0 {fill_2 left} 0 {fill_2 right} 0
        {inv left} 1 {inv right} 2 {nand left} 2 {nand right} 3 {aoi left} 3 {aoi right} 3
        {decap left} 4 {decap right} 1 {buf left} 5 {buf right} 1
    }
    lassign [arrays_test::profile_pairs $arrays_test::cells $ids 65] lost
    expect {$lost eq ""} $lost
}

case qa_arrays/profiles_lost {
    set ids {
        {tap left} 0 {tap right} 0 {fill_1 left} 0 {fill_1 right} 0 {fill_2 left} 0 {fill_2 right} 0
        {big left} 1 {big right} 1 {mid left} 2 {mid right} 2
    }
    lassign [arrays_test::profile_pairs $arrays_test::wide $ids 10] lost met
    expect {[lsort $lost] eq {{1 1} {1 2} {2 2}}} "lost pairs of profiles: $lost"
    expect {[lsort [dict keys $met]] eq {{0 0} {0 1} {0 2}}} "met: [dict keys $met]"
}

# A wide cell that shares its profile with a narrow one is met through the narrow one. Profile 2 lies only on a
# side of big or mid, so {2 2} needs two of them beside each other, which no row holds.
case qa_arrays/profiles_wide_shares_a_profile {
    set ids {
        {tap left} 0 {tap right} 0 {fill_1 left} 0 {fill_1 right} 0 {fill_2 left} 1 {fill_2 right} 1
        {big left} 1 {big right} 2 {mid left} 2 {mid right} 1
    }
    lassign [arrays_test::profile_pairs $arrays_test::wide $ids 10] lost met
    expect {$lost eq {{2 2}}} $lost
    expect {[lsort [dict keys $met]] eq {{0 0} {0 1} {0 2} {1 1} {1 2}}} "met: [dict keys $met]"
}

# a junction and its mirror image are one key
case qa_arrays/key_of_mirror {
    set ids {{a left} 3 {a right} 5 {b left} 7 {b right} 2}
    expect {[qa::arrays::key $ids {a N} {b N}] eq {5 7}}
    expect {[qa::arrays::key $ids {b FN} {a FN}] eq {5 7}}
    expect {[qa::arrays::key $ids {a FN} {b N}] eq {3 7}}
    expect {[qa::arrays::key $ids {b N} {a FN}] eq {2 5}}
    expect {[qa::arrays::key $ids {a N} {b FN}] eq {2 5}}
    expect {[qa::arrays::key "" {a N} {b FN}] eq {{a N} {b FN}}}
}

# instances and transforms
case qa_arrays/instances {
    set rows {{{tap N 0} {inv FN 1} {tap N 3}} {{tap N 0} {inv N 1} {tap FN 3}}}
    set instances [qa::arrays::instances $rows {tap 1 inv 2} [arrays_test::template 65]]
    expect {[dict size $instances] == 6}
    expect {[dict get $instances r0_1] eq {cell inv row 0 orient FN x 460 y 0 width 920}} [dict get $instances r0_1]
    expect {[dict get $instances r1_0] eq {cell tap row 1 orient FS x 0 y 2380 width 460}} [dict get $instances r1_0]
    expect {[dict get $instances r1_1] eq {cell inv row 1 orient FS x 460 y 2380 width 920}} [dict get $instances r1_1]
    expect {[dict get $instances r1_2] eq {cell tap row 1 orient S x 1380 y 2380 width 460}} [dict get $instances r1_2]
}

# A cell whose boundary is not at the origin, with a mark in its boundary's lower left corner: each orientation
# puts the boundary's lower left where asked, and the mark in the corner that the orientation takes it to.
case qa_arrays/transform_orientations {
    set bbox {-100 -240 820 2140}
    set mark {-100 -240 0 -140}
    set unit 5
    foreach {orient corner} {N {0 0} FN {1 0} FS {0 1} S {1 1}} {
        set transform [qa::mag::scaled_transform [qa::arrays::transform $bbox $orient 920 2380 $unit] $unit]
        expect {[qa::mag::transform_rect $transform $bbox] eq {920 2380 1840 4760}} "$orient: [qa::mag::transform_rect $transform $bbox]"
        lassign $corner right top
        set x1 [expr {$right ? 1740 : 920}]
        set y1 [expr {$top ? 4660 : 2380}]
        set placed [qa::mag::transform_rect $transform $mark]
        expect {$placed eq [list $x1 $y1 [expr {$x1 + 100}] [expr {$y1 + 100}]]} "$orient: the mark lands at $placed"
    }
}

case qa_arrays/transform_off_unit {
    set bbox {-100 -240 820 2140}
    expect_error "*(923, 2380) nm is off Magic's unit of 5 nm*" {qa::arrays::transform $bbox N 923 2380 5}
    expect_error "*off Magic's unit of 5 nm*" {qa::arrays::transform $bbox FS 920 2383 5}
    expect_error "*off Magic's unit of 5 nm*" {qa::arrays::transform {-103 -240 817 2140} N 920 2380 5}
    expect {[qa::arrays::transform $bbox N 923 2380 1] eq {1 0 1023 0 1 2620}}
    expect_error "*no orientation E*" {qa::arrays::transform $bbox E 920 2380 5}
}

# With cap 1 the plan ends with a row of taps and fills as long as the others, and every wanted junction is
# made in a row with a row above it and one below, so that it meets a facing row on both its rails. Row 0, a
# pitch row, has no row below; its junctions are made again higher up.
case qa_arrays/cap_row {
    foreach {cells pitch} [list $arrays_test::cells 65 $arrays_test::narrow 10 $arrays_test::narrow 9 $arrays_test::wide 10] {
        set ids [dict create]
        set id 0
        foreach cell [lsort [dict keys $cells]] {
            dict set ids [list $cell left] [incr id]
            dict set ids [list $cell right] [incr id]
        }
        foreach mode [list "" $ids] {
            set label "[dict keys $cells] at pitch $pitch in [expr {$mode eq "" ? "exact" : "profile"}] mode"
            set plan [arrays_test::plan [arrays_test::template $pitch] $cells $mode 1]
            set rows [dict get $plan rows]
            set open [dict get [arrays_test::plan [arrays_test::template $pitch] $cells $mode] rows]
            expect {[lrange $rows 0 end-1] eq $open} "$label: the rows under the cap differ from the plan without it"
            if {[catch {arrays_test::check_rows $rows $cells $pitch} problem]} {
                error "$label: $problem"
            }
            set others [lmap item [lindex $rows end] {expr {[lindex $item 0] in {tap fill_1 fill_2} ? [continue] : $item}}]
            expect {![llength $others]} "$label: the last row holds $others"

            # every wanted junction, or its profile pair, in a row between two others
            set middle [qa::arrays::junctions [lrange $rows 1 end-1]]
            set made [dict create]
            foreach junction $middle {
                dict set made [qa::arrays::key $mode {*}$junction] 1
            }
            set lost [dict create]
            foreach junction [dict get $plan lost] {
                dict set lost [qa::arrays::key $mode {*}$junction] 1
            }
            set missing {}
            set items [arrays_test::items $cells]
            foreach left $items {
                foreach right $items {
                    set key [qa::arrays::key $mode $left $right]
                    if {![dict exists $made $key] && ![dict exists $lost $key]} {
                        lappend missing $key
                    }
                }
            }
            expect {![llength $missing]} "$label: made in no row between two others: [lrange [lsort -unique $missing] 0 4]"
        }
    }
}

# the cap row of a short plan: the pitch rows alone, then the cap
case qa_arrays/cap_row_after_pitch_rows {
    set template [arrays_test::template 10]
    qa::arrays::start $template $arrays_test::narrow 160
    qa::arrays::pitch_rows $template $arrays_test::narrow
    set rows [qa::arrays::finish 1]
    expect {[llength $rows] == 3} "[llength $rows] rows"
    arrays_test::check_rows $rows $arrays_test::narrow 10
    set cells [lsort -unique [lmap item [lindex $rows end] {lindex $item 0}]]
    expect {[llength [lmap cell $cells {expr {$cell in {tap fill_1 fill_2} ? [continue] : $cell}}]] == 0} $cells
}
