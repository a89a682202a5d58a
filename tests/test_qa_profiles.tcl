# QA kit: edge profiles, the shapes of a cell's sides that a neighbour can reach
source qa/profiles.tcl

# Made-up cells 920 nm wide on a 5 nm unit: met1 rails at each edge, an nwell over the top half, and li1 where
# each case puts it. The rules: met1 to met1 140 nm, li1 to li1 170 nm and nwell to nwell 1270 nm.
namespace eval profiles_test {
    variable unit 5
    variable spacing {{met1 met1} 140 {li1 li1} 170 {nwell nwell} 1270 {met1 li1} 0 {li1 met1} 0 {met1 nwell} 0
        {nwell met1} 0 {li1 nwell} 0 {nwell li1} 0}
}

# a cell with the common shapes and the li1 rectangles given
proc profiles_test::cell {li {width 920}} {
    set rects [dict create met1 [list [list 0 -240 $width 240] [list 0 2140 $width 2620]] \
        nwell [list [list -190 1190 [expr {$width + 190}] 2570]]]
    if {[llength $li]} {
        dict set rects li1 $li
    }
    return [dict create bbox [list 0 0 $width 2380] rects $rects labels {}]
}

proc profiles_test::classify {geometries} {
    variable spacing
    variable unit
    return [qa::profiles::classify $geometries $spacing $unit]
}

# Both cells hold li1 near each side; b's holds another 300 nm from its right side, farther than the li1 rule
# of 170 nm can reach past the 85 nm that the nearest li1 of any side keeps. The nwell rule is wider, but it
# reaches no li1.
case qa_profiles/far_shape_one_profile {
    set common {{85 600 255 900} {665 600 835 900}}
    set geometries [dict create a [profiles_test::cell $common] b [profiles_test::cell [list {*}$common {450 1000 620 1300}]]]
    lassign [profiles_test::classify $geometries] ids count
    expect {[dict get $ids {a left}] == [dict get $ids {b left}]} $ids
    expect {[dict get $ids {a right}] == [dict get $ids {b right}]} $ids
    expect {$count == 1} "$count profiles: $ids"
}

# the same shape 60 nm from b's right side meets its own mirror image across a junction (60 + 60 < 170)
case qa_profiles/near_shape_two_profiles {
    set common {{85 600 255 900} {665 600 835 900}}
    set geometries [dict create a [profiles_test::cell $common] b [profiles_test::cell [list {*}$common {690 1000 860 1300}]]]
    lassign [profiles_test::classify $geometries] ids count
    expect {[dict get $ids {a right}] != [dict get $ids {b right}]} $ids
    expect {[dict get $ids {a left}] == [dict get $ids {b left}]} $ids
    expect {$count == 2} "$count profiles: $ids"
}

# Just past the reach: li1 d nm from a side meets its own mirror image across a junction where 2 d < 170, so
# a shape 80 nm in is reached and one 85 nm in is not. Every side holds li1 90 nm in at every height.
case qa_profiles/reach_limit {
    set common {{90 0 260 2380} {660 0 830 2380}}
    foreach {offset profiles} {80 2 85 1} {
        set x2 [expr {920 - $offset}]
        set geometries [dict create a [profiles_test::cell $common] b [profiles_test::cell [list {*}$common [list [expr {$x2 - 170}] 1000 $x2 1300]]]]
        lassign [profiles_test::classify $geometries] ids count
        expect {$count == $profiles} "li1 $offset nm from the side: $count profiles ($ids)"
    }
}

# c holds li1 60 nm from its left side only, and d is c mirrored: c's left is d's right, and c's right is d's left
case qa_profiles/mirrored_cell {
    set geometries [dict create c [profiles_test::cell {{60 600 230 900} {400 1000 520 1300}}] \
        d [profiles_test::cell {{690 600 860 900} {400 1000 520 1300}}]]
    lassign [profiles_test::classify $geometries] ids count
    expect {[dict get $ids {c left}] == [dict get $ids {d right}]} $ids
    expect {[dict get $ids {c right}] == [dict get $ids {d left}]} $ids
    expect {[dict get $ids {c left}] != [dict get $ids {c right}]} $ids
    expect {$count == 2} "$count profiles: $ids"
}

# one union cut into rectangles two ways gives one profile
case qa_profiles/cut_differently {
    set geometries [dict create e [profiles_test::cell {{60 600 230 900} {60 900 230 1300}}] \
        f [profiles_test::cell {{60 600 230 1300} {100 700 200 800}}] g [profiles_test::cell {{60 600 150 1300} {150 600 230 1300}}]]
    lassign [profiles_test::classify $geometries] ids count
    expect {[dict get $ids {e left}] == [dict get $ids {f left}] && [dict get $ids {f left}] == [dict get $ids {g left}]} $ids
    expect {$count == 2} "$count profiles: $ids"
}

case qa_profiles/strips {
    set one [qa::profiles::strips {{0 0 100 200}}]
    expect {$one eq {{0 200 {{0 100}}}}} $one
    foreach rects {
        {{0 0 100 100} {0 100 100 200}}
        {{0 100 100 200} {0 0 100 100}}
        {{0 0 50 200} {50 0 100 200}}
        {{0 0 60 200} {40 0 100 200} {10 50 90 150}}
        {{0 0 100 50} {0 150 100 200} {0 50 100 150}}
    } {
        expect {[qa::profiles::strips $rects] eq $one} "$rects: [qa::profiles::strips $rects]"
    }
    # a notch stays a notch, in either order
    set notched [qa::profiles::strips {{0 0 100 100} {0 100 40 200}}]
    expect {$notched eq {{0 100 {{0 100}}} {100 200 {{0 40}}}}} $notched
    expect {[qa::profiles::strips {{0 100 40 200} {0 0 100 100}}] eq $notched}
    # two spans apart in one strip
    expect {[qa::profiles::strips {{60 0 100 50} {0 0 40 50}}] eq {{0 50 {{0 40} {60 100}}}}}
}

# side_rects: x counted inward from the side, negative beyond it
case qa_profiles/side_rects {
    set geometry [dict create bbox {100 0 1020 2380} rects {li1 {{150 10 250 20}} nwell {{-90 1190 1210 2570}}} labels {}]
    set left [qa::profiles::side_rects $geometry left]
    expect {[dict get $left li1] eq {{50 10 150 20}}} $left
    expect {[dict get $left nwell] eq {{-190 1190 1110 2570}}} $left
    set right [qa::profiles::side_rects $geometry right]
    expect {[dict get $right li1] eq {{770 10 870 20}}} $right
    expect {[dict get $right nwell] eq {{-190 1190 1110 2570}}} $right
}

# The review's two cases, with Magic's spacings made the same either way round as qa::spacing now gives them.
# pa holds ndiff 50 nm from its right side; pb cells hold one poly pad at their left side with a poly contact
# some nm in. ndiff to polycont is 190 nm, so a contact 130 nm in meets pa's ndiff across a junction
# (130 + 50 < 190) and one 160 nm in does not, and the two left sides must differ.
namespace eval profiles_test {
    variable contact_spacing {
        {ndiff ndiff} 270 {ndiff poly} 75 {ndiff polycont} 190 {poly ndiff} 75 {poly poly} 210 {poly polycont} 0
        {polycont ndiff} 190 {polycont poly} 0 {polycont polycont} 170
    }
}

proc profiles_test::contact_cell {inset} {
    set rects [dict create poly {{0 300 400 610}} polycont [list [list $inset 370 [expr {$inset + 170}] 540]]]
    return [dict create bbox {0 0 920 2380} rects $rects labels {}]
}

case qa_profiles/contact_against_ndiff {
    set pa [dict create bbox {0 0 460 2380} rects {ndiff {{250 400 410 900}}} labels {}]
    # the contact's inset against the 160 nm one: the rule reaches 190 - 50 = 140 nm in
    foreach {inset differs} {130 1 135 1 140 0 160 0} {
        set geometries [dict create pa $pa pb1 [profiles_test::contact_cell $inset] pb2 [profiles_test::contact_cell 160]]
        lassign [qa::profiles::classify $geometries $profiles_test::contact_spacing $profiles_test::unit] ids count
        set apart [expr {[dict get $ids {pb1 left}] != [dict get $ids {pb2 left}]}]
        expect {$apart == $differs} "contact $inset nm in: $ids"
    }
}

# qa's n-well reaches 190 nm past its sides; qb cells hold ndiff some nm from their left side. n-well to ndiff
# is 340 nm, so ndiff 400 nm in lies 210 nm from qa's n-well across a junction and 550 nm in lies 360 nm away:
# the two left sides must differ, which they do only when the overhang counts as -190 nm.
namespace eval profiles_test {
    variable well_spacing {{ndiff ndiff} 270 {ndiff nwell} 340 {nwell ndiff} 340 {nwell nwell} 1270}
}

proc profiles_test::ndiff_cell {inset} {
    set rects [dict create ndiff [list [list $inset 400 [expr {$inset + 200}] 1000]]]
    return [dict create bbox {0 0 1380 2380} rects $rects labels {}]
}

case qa_profiles/ndiff_against_overhanging_nwell {
    set qa [dict create bbox {0 0 460 2380} rects {nwell {{-190 1190 650 2570}}} labels {}]
    # the rule reaches 340 + 190 = 530 nm in
    foreach {inset differs} {400 1 525 1 530 0 550 0} {
        set geometries [dict create qa $qa qb1 [profiles_test::ndiff_cell $inset] qb2 [profiles_test::ndiff_cell 550]]
        lassign [qa::profiles::classify $geometries $profiles_test::well_spacing $profiles_test::unit] ids count
        set apart [expr {[dict get $ids {qb1 left}] != [dict get $ids {qb2 left}]}]
        expect {$apart == $differs} "ndiff $inset nm in: $ids"
        # both right sides lie farther than any reach
        expect {[dict get $ids {qb1 right}] == [dict get $ids {qb2 right}]} $ids
    }
}

# the envelope keeps a shape past the side at its negative distance
case qa_profiles/envelope_signed {
    set sides [list [dict create nwell {{-190 1190 650 2570}}] [dict create nwell {{40 1190 650 2570}}]]
    set envelope [qa::profiles::envelope $sides 5 0 600 1270]
    set row [dict get $envelope nwell]
    expect {[lindex $row 238] == -190 && [lindex $row 513] == -190} [lrange $row 236 240]
    expect {[lindex $row 237] eq "none" && [lindex $row 514] eq "none"} [lrange $row 236 240]
}

# qa::spacing on Magic's own rules: Magic gives ndiff to polycont as 190 nm and polycont to ndiff as 0, and the
# kit must give both orders the larger
source qa/kit.tcl
source qa/checks.tcl

case qa_profiles/spacing_both_orders {
    set out [scratch qa_profiles spacing]
    set geometries [dict create a [dict create bbox {0 0 460 2380} rects {ndiff {{100 100 300 400}} polycont {{100 600 270 770}}} labels {}]]
    set spacing [qa::spacing $geometries {kit sky130A} $out 5]
    expect {[dict size $spacing] == 4} $spacing
    expect {[dict get $spacing {ndiff polycont}] == 190} $spacing
    expect {[dict get $spacing {polycont ndiff}] == 190} $spacing
    expect {[dict get $spacing {ndiff ndiff}] == 270 && [dict get $spacing {polycont polycont}] == 170} $spacing
}

# a type that Magic does not know gives no spacing, which must stop the check
case qa_profiles/spacing_unknown_type {
    set out [scratch qa_profiles spacing_unknown]
    set geometries [dict create a [dict create bbox {0 0 460 2380} rects {ndiff {{100 100 300 400}} nosuchtype {{100 600 270 770}}} labels {}]]
    expect_error "*nosuchtype*" {qa::spacing $geometries {kit sky130A} $out 5}
}
