# QA wells and taps: gaps in a well band, and tap reach as Magic's square grow measures it
source qa/wells.tcl

# a zr row: 0.46 um sites, the n-well part of a site from y = 1190 to 2380, an N-tap contact at y = 1790
namespace eval wells_test {
    variable site 460
    variable nwell_part {1190 2380}
    variable tap_y 1790
    variable rule 15000
}

proc wells_test::permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set all {}
    foreach item $items {
        set index [lsearch -exact $items $item]
        foreach rest [permutations [lreplace $items $index $index]] {
            lappend all [list $item {*}$rest]
        }
    }
    return $all
}

# The worst point of a site between taps in one row, in closed form: along x it is a site edge or the
# midpoint between two contacts that lies in the site, and along y the farther well edge, because every
# contact sits at the same y.
proc wells_test::closed_reach {x1 x2 y1 y2 taps tap_y} {
    set points [list $x1 $x2]
    foreach left [lrange $taps 0 end-1] right [lrange $taps 1 end] {
        set middle [expr {($left + $right) / 2.0}]
        if {$middle > $x1 && $middle < $x2} {
            lappend points $middle
        }
    }
    set worst 0
    foreach x $points {
        set nearest ""
        foreach tap $taps {
            set distance [expr {abs($x - $tap)}]
            if {$nearest eq "" || $distance < $nearest} {
                set nearest $distance
            }
        }
        set worst [expr {max($worst, $nearest)}]
    }
    set worst [expr {max($worst, abs($y1 - $tap_y), abs($y2 - $tap_y))}]
    return [expr {int(ceil($worst))}]
}

# every site of a 67-site row with taps at the given sites: {site reach closed} for each
proc wells_test::row_reaches {tap_sites} {
    variable site
    variable nwell_part
    variable tap_y
    set taps {}
    set contacts {}
    foreach tap $tap_sites {
        set x [expr {$tap * $site + $site / 2}]
        lappend taps $x
        lappend contacts [list $x $tap_y]
    }
    lassign $nwell_part y1 y2
    set rows {}
    for {set index 0} {$index < 67} {incr index} {
        set x1 [expr {$index * $site}]
        set x2 [expr {$x1 + $site}]
        lappend rows [list $index [qa::wells::reach [list $x1 $y1 $x2 $y2] $contacts] \
            [closed_reach $x1 $x2 $y1 $y2 $taps $tap_y]]
    }
    return $rows
}

# gaps between cells' n-wells
case qa_wells/gap_one_grid_step {
    set band {0 1190 2000 2380}
    set left {0 1190 1000 2570}
    set right {1005 1190 2000 2570}
    expect {[qa::wells::uncovered $band [list $left $right]] eq {{1000 1190 1005 2380}}}
    expect {[qa::wells::uncovered $band [list $right $left]] eq {{1000 1190 1005 2380}}}
}

case qa_wells/gap_one_nm {
    set band {0 1190 2000 2380}
    set rects {{0 1190 1000 2380} {1001 1190 2000 2380}}
    expect {[qa::wells::uncovered $band $rects] eq {{1000 1190 1001 2380}}}
    expect {[qa::wells::uncovered $band [lreverse $rects]] eq {{1000 1190 1001 2380}}}
}

case qa_wells/touching_covers {
    set band {0 1190 2000 2380}
    set rects {{0 1190 1000 2380} {1000 1190 2000 2380}}
    expect {[qa::wells::uncovered $band $rects] eq {}}
    expect {[qa::wells::uncovered $band [lreverse $rects]] eq {}}
}

# The left cell's well reaches 5 nm past its side above y = 1600 only, so the gap is a notch below.
case qa_wells/notch {
    set band {0 1190 2000 2380}
    set rects {{0 1190 1000 2380} {1005 1190 2000 2380} {1000 1600 1005 2380}}
    foreach order [wells_test::permutations $rects] {
        expect {[qa::wells::uncovered $band $order] eq {{1000 1190 1005 1600}}} "order $order"
    }
}

# Both cells' wells reach 5 nm past their sides above y = 1600 and meet at x = 1005, over one notch below.
case qa_wells/notch_under_two_bridges {
    set band {0 1190 2000 2380}
    set rects {{0 1190 1000 2380} {1010 1190 2000 2380} {1000 1600 1005 2380} {1005 1600 1010 2380}}
    foreach order [wells_test::permutations $rects] {
        expect {[qa::wells::uncovered $band $order] eq {{1000 1190 1010 1600}}} "order $order"
    }
}

# each cell's well drawn as two stacked rectangles of different splits still leaves one gap
case qa_wells/gap_beside_stacked_rects {
    set band {0 1190 2000 2380}
    set rects {{0 1190 1000 1800} {0 1800 1000 2380} {1005 1190 2000 1500} {1005 1500 2000 2570}}
    foreach order [wells_test::permutations $rects] {
        expect {[qa::wells::uncovered $band $order] eq {{1000 1190 1005 2380}}} "order $order"
    }
}

case qa_wells/overlap_and_outside_cover {
    set band {0 1190 2000 2380}
    set rects {{-500 1000 1200 2570} {900 1100 2500 2400} {5000 0 6000 3000} {0 -300 2000 -100}}
    expect {[qa::wells::uncovered $band $rects] eq {}}
    expect {[qa::wells::uncovered $band [lreverse $rects]] eq {}}
}

case qa_wells/nothing_covers {
    expect {[qa::wells::uncovered {0 1190 2000 2380} {}] eq {{0 1190 2000 2380}}}
    expect {[qa::wells::uncovered {0 1190 2000 2380} {{3000 1190 4000 2380}}] eq {{0 1190 2000 2380}}}
}

case qa_wells/gaps_at_band_ends {
    set band {0 1190 2000 2380}
    set rects {{5 1190 1995 2380}}
    expect {[qa::wells::uncovered $band $rects] eq {{0 1190 5 2380} {1995 1190 2000 2380}}}
    expect {[qa::wells::uncovered $band {{0 1191 2000 2379}}] eq {{0 1190 2000 1191} {0 2379 2000 2380}}}
}

# An L-shaped gap is cut where its height changes: x 1000 to 1005 full height, then 1005 to 1200 below 1600.
case qa_wells/l_shaped_gap {
    set band {0 1190 2000 2380}
    set rects {{0 1190 1000 2380} {1005 1600 2000 2380} {1200 1190 2000 1600}}
    set expected {{1000 1190 1005 2380} {1005 1190 1200 1600}}
    foreach order [wells_test::permutations $rects] {
        expect {[qa::wells::uncovered $band $order] eq $expected} "order $order"
    }
}

# site reach: the tap pitch at the rule and one site beyond
# Taps at sites 0 and 65 put contacts at 230 and 65 x 460 + 230 = 30130 nm. Their midpoint, 15180, is the edge
# between sites 32 and 33, so site 32 (14720 to 15180) is 15180 - 230 = 14950 nm from the first contact at its
# right edge, within 15000. With the second tap at site 66 (30590) the midpoint is 15410, inside site 33, which is
# 15410 - 230 = 15180 nm from both contacts, beyond 15000. The y distance is at most 1790 - 1190 = 600 nm.
case qa_wells/tap_pitch_at_rule {
    set rows [wells_test::row_reaches {0 65}]
    foreach row $rows {
        lassign $row index reach closed
        expect {$reach == $closed} "site $index: $reach against $closed in closed form"
    }
    expect {[lindex $rows 32 1] == 14950}
    set worst [tcl::mathfunc::max {*}[lmap row $rows { lindex $row 1 }]]
    expect {$worst == 14950 && $worst <= $wells_test::rule} "worst $worst"
}

case qa_wells/tap_pitch_one_site_beyond {
    set rows [wells_test::row_reaches {0 66}]
    foreach row $rows {
        lassign $row index reach closed
        expect {$reach == $closed} "site $index: $reach against $closed in closed form"
    }
    expect {[lindex $rows 33 1] == 15180}
    set worst [tcl::mathfunc::max {*}[lmap row $rows { lindex $row 1 }]]
    expect {$worst == 15180 && $worst > $wells_test::rule} "worst $worst"
}

case qa_wells/reach_one_grid_step {
    expect {[qa::wells::reach {100 -50 15000 50} {{0 0}}] == $wells_test::rule}
    expect {[qa::wells::reach {100 -50 15005 50} {{0 0}}] == $wells_test::rule + 5}
    expect {[qa::wells::covered {100 -50 15000 50} {{0 0}} $wells_test::rule]}
    expect {![qa::wells::covered {100 -50 15005 50} {{0 0}} $wells_test::rule]}
}

# unequal distances
# The part x 1000 to 1460 is 1460 nm from the contact at x = 0 at its far edge and 2000 nm from the one at
# 3000, so the nearer one decides. Mirrored, the part 1540 to 2000 is 1460 nm from the contact at 3000.
case qa_wells/nearer_contact_decides {
    set contacts {{0 500} {3000 500}}
    foreach order [list $contacts [lreverse $contacts]] {
        expect {[qa::wells::reach {1000 0 1460 1000} $order] == 1460} "order $order"
        expect {[qa::wells::reach {1540 0 2000 1000} $order] == 1460} "order $order"
    }
}

# Contacts at x = 0 and 3100 cover the part x 1000 to 2200 once their squares meet at 1550, while either alone
# needs 2200 or 2100. Centres 3001 apart meet at 1500.5, which rounds up to 1501.
case qa_wells/worst_where_squares_meet {
    foreach order {{{0 500} {3100 500}} {{3100 500} {0 500}}} {
        expect {[qa::wells::reach {1000 0 2200 1000} $order] == 1550} "order $order"
        expect {![qa::wells::covered {1000 0 2200 1000} $order 1549]}
    }
    expect {[qa::wells::reach {1000 0 2200 1000} {{0 500}}] == 2200}
    expect {[qa::wells::reach {1000 0 2200 1000} {{3100 500}}] == 2100}
    foreach order {{{0 500} {3001 500}} {{3001 500} {0 500}}} {
        expect {[qa::wells::reach {1000 0 2200 1000} $order] == 1501} "order $order"
    }
}

# two dimensions
# In the part {0 0 1000 1000} each contact alone needs 1000 (the far side in x). Together the worst point is
# the corner (0, 1000): 600 above the contact at (0, 400) and 1000 left of the one at (1000, 600).
case qa_wells/two_squares_cover_together {
    set part {0 0 1000 1000}
    set contacts {{0 400} {1000 600}}
    expect {[qa::wells::reach $part {{0 400}}] == 1000}
    expect {[qa::wells::reach $part {{1000 600}}] == 1000}
    foreach order [list $contacts [lreverse $contacts]] {
        expect {[qa::wells::reach $part $order] == 600} "order $order"
        expect {[qa::wells::covered $part $order 600]}
        expect {![qa::wells::covered $part $order 599]}
    }
}

# Contacts at (500, 500), (1500, 500) and (500, 1500) cover three quarters of {0 0 2000 2000} at r = 500 and
# leave the quarter {1000 1000 2000 2000}. Its corner (2000, 2000) is 1500 from each, in x or y.
case qa_wells/corner_left_uncovered {
    set part {0 0 2000 2000}
    set contacts {{500 500} {1500 500} {500 1500}}
    set squares [lmap contact $contacts {
        lassign $contact x y
        list [expr {$x - 500}] [expr {$y - 500}] [expr {$x + 500}] [expr {$y + 500}]
    }]
    expect {[qa::wells::uncovered $part $squares] eq {{1000 1000 2000 2000}}}
    foreach order [wells_test::permutations $contacts] {
        expect {![qa::wells::covered $part $order 500]}
        expect {![qa::wells::covered $part $order 1499]}
        expect {[qa::wells::reach $part $order] == 1500} "order $order"
    }
}

# far contacts are filtered out and change nothing; a contact inside the part counts
case qa_wells/far_and_inside_contacts {
    set contacts {{0 500} {3100 500} {90000 500} {-40000 0} {1500 90000}}
    foreach order [list $contacts [lreverse $contacts]] {
        expect {[qa::wells::reach {1000 0 2200 1000} $order] == 1550} "order $order"
    }
    expect {[qa::wells::reach {1000 0 2200 1000} {{1600 500} {90000 500}}] == 600}
}

# missing and garbled input
case qa_wells/no_contacts {
    expect_error "*part {1000 0 2200 1000} has no tap contact*" { qa::wells::reach {1000 0 2200 1000} {} }
}

case qa_wells/garbled_rectangles {
    expect_error "*part {1000 0 1000 100}*x1 < x2*" { qa::wells::reach {1000 0 1000 100} {{0 0}} }
    expect_error "*part {1000 0 900 100}*x1 < x2*" { qa::wells::reach {1000 0 900 100} {{0 0}} }
    expect_error "*part {0 100 1000 100}*y1 < y2*" { qa::wells::covered {0 100 1000 100} {{0 0}} 10 }
    expect_error "*band {2000 1190 0 2380}*x1 < x2*" { qa::wells::uncovered {2000 1190 0 2380} {} }
    expect_error "*rectangle {1005 1190 1000 2380}*x1 < x2*" {
        qa::wells::uncovered {0 1190 2000 2380} {{0 1190 1000 2380} {1005 1190 1000 2380}}
    }
    expect_error "*rectangle {0 1190 1000}*not a rectangle*" { qa::wells::uncovered {0 1190 2000 2380} {{0 1190 1000}} }
    expect_error "*whole nm ('1000.5')*" { qa::wells::uncovered {0 1190 2000 2380} {{0 1190 1000.5 2380}} }
    expect_error "*whole nm ('010')*" { qa::wells::reach {010 0 2000 100} {{0 0}} }
}

case qa_wells/garbled_contacts {
    expect_error "*contact centre {0}*not a point*" { qa::wells::reach {0 0 100 100} {{0}} }
    expect_error "*contact centre {0 5.5}*whole nm*" { qa::wells::reach {0 0 100 100} {{0 0} {0 5.5}} }
    expect_error "*reach '-1'*" { qa::wells::covered {0 0 100 100} {{0 0}} -1 }
}
