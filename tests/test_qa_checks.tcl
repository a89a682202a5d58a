# QA kit: tap reach of a row, Magic's DRC report, n-well gaps, and the kit run end to end on small libraries
source qa/kit.tcl
source qa/gds.tcl
source qa/mag.tcl
source qa/arrays.tcl
source qa/ext.tcl
source qa/wells.tcl
source qa/checks.tcl
source tests/magic.tcl
source tests/qa_run.tcl

namespace eval checks_test {
    variable folder [file join build tests qa_kit]
    variable site 460
    variable reach 15000
    # the n-well band of a row at y = 0 and the N-tap contact's height in it, as zr_tap_1 draws it
    variable band {1190 2380}
    variable tap_y 1790
    variable tiny_built {}
}

# N-tap contacts centred in one-site taps at the sites given: {extent centres}, the row ending with the last tap
proc checks_test::tap_row {sites} {
    variable site
    variable tap_y
    set centres [lmap s $sites {list [expr {$s * $site + $site / 2}] $tap_y}]
    return [list [list 0 [expr {([lindex $sites end] + 1) * $site}]] $centres]
}

# row_reach
case qa_checks/row_reach_at_pitch {
    lassign [checks_test::tap_row {0 65}] extent centres
    foreach order [list $centres [lreverse $centres]] {
        lassign [qa::row_reach $extent $checks_test::band $order $checks_test::reach $checks_test::site] failing worst worst_x
        expect {$failing eq ""} "sites failing: $failing"
        # contacts at 230 and 65 * 460 + 230 = 30130 nm: the midpoint lies (30130 - 230) / 2 = 14950 nm from each
        expect {$worst == (30130 - 230) / 2} "worst $worst"
        expect {$worst_x == 14720} "worst at $worst_x"
    }
}

case qa_checks/row_reach_one_site_past {
    lassign [checks_test::tap_row {0 66}] extent centres
    set results {}
    foreach order [list $centres [lreverse $centres]] {
        lassign [qa::row_reach $extent $checks_test::band $order $checks_test::reach $checks_test::site] failing worst worst_x
        # Contacts at 230 and 66 * 460 + 230 = 30590 nm: their midpoint 15410 nm lies 15180 nm from each, inside
        # site 33 (15180 to 15640 nm), whose every point beyond 15230 nm and short of 15590 nm is out of reach.
        # Sites 32 and 34 end 14950 nm from a contact.
        expect {$worst == (30590 - 230) / 2} "worst $worst"
        expect {$worst == 15180}
        expect {$failing eq {15180}} "sites failing: $failing"
        lappend results [list $failing $worst $worst_x]
    }
    expect {[lindex $results 0] eq [lindex $results 1]} $results
}

# three taps at the pitch, given in four orders, and then the third one site farther
case qa_checks/row_reach_orders {
    lassign [checks_test::tap_row {0 65 130}] extent centres
    set first ""
    foreach order {{0 1 2} {2 1 0} {1 0 2} {2 0 1}} {
        set given [lmap i $order {lindex $centres $i}]
        set result [qa::row_reach $extent $checks_test::band $given $checks_test::reach $checks_test::site]
        expect {[lindex $result 0] eq "" && [lindex $result 1] == 14950} $result
        if {$first eq ""} {
            set first $result
        }
        expect {$result eq $first} "$order: $result, not $first"
    }
    # contacts at 30130 and 60490 nm: the midpoint 45310 nm lies in site 98, from 45080 to 45540 nm
    lassign [checks_test::tap_row {0 65 131}] extent centres
    foreach given [list $centres [lreverse $centres]] {
        lassign [qa::row_reach $extent $checks_test::band $given $checks_test::reach $checks_test::site] failing worst
        expect {$failing eq {45080} && $worst == 15180} "$failing $worst"
    }
}

# A row that runs on past its last tap: contacts at 230 and 4830 nm and the row's end at 20700 nm, which lies
# 20700 - 4830 = 15870 nm from the nearer. Points beyond 4830 + 15000 = 19830 nm fail, in sites 43 and 44.
case qa_checks/row_reach_past_the_last_tap {
    lassign [checks_test::tap_row {0 10}] extent centres
    foreach given [list $centres [lreverse $centres]] {
        lassign [qa::row_reach {0 20700} $checks_test::band $given $checks_test::reach $checks_test::site] failing worst worst_x
        expect {$failing eq {19780 20240}} "sites failing: $failing"
        expect {$worst == 20700 - 4830 && $worst_x == 20240} "worst $worst at $worst_x"
    }
}

# A contact whose square does not cover the band's height: the figure is measured in both dimensions. One
# contact at (2300, 16000) nm and a band from y = 0 to 1190 nm: every site's corner at y = 0 lies 16000 nm off.
case qa_checks/row_reach_two_dimensions {
    set result [qa::row_reach {0 4600} {0 1190} {{2300 16000}} $checks_test::reach $checks_test::site]
    lassign $result failing worst
    expect {[llength $failing] == 10 && $worst == 16000} $result
}

# row_covered: the x intervals of squares of half-side reach about the centres
case qa_checks/row_covered_limits {
    expect {[qa::row_covered 0 100 {{0 0}} 100]}
    expect {![qa::row_covered 0 101 {{0 0}} 100]}
    expect {[qa::row_covered -100 100 {{0 0}} 100]}
    expect {![qa::row_covered -101 100 {{0 0}} 100]}
    foreach centres {{{0 0} {200 0}} {{200 0} {0 0}}} {
        expect {[qa::row_covered 0 300 $centres 100]} $centres
    }
    foreach centres {{{0 0} {201 0}} {{201 0} {0 0}}} {
        expect {![qa::row_covered 0 300 $centres 100]} $centres
    }
}

# The kit's worst figure on our library against one worked out in closed form from zr_tap_1's layout. The N-tap contact
# is the licon (66/44) over the tap diffusion (65/44) inside the nwell (64/20) of build/gds/zr_tap_1.gds. The
# pitch rows put taps at sites 0 and P, so their contacts lie at cx and P * 0.46 um + cx, and the point midway
# between them is P * 0.46 / 2 um from each. In y the contact lies within the n-well band, closer to each band
# edge than that, and the row ends lie cx and 0.46 - cx um from the end taps' contacts.
proc checks_test::tap_contact {path} {
    set library [qa::gds::read $path]
    set elements [dict get $library structures zr_tap_1]
    set rects [dict create]
    foreach element $elements {
        if {[dict get $element kind] ne "boundary"} {
            continue
        }
        set xs {}
        set ys {}
        foreach {x y} [dict get $element xy] {
            lappend xs $x
            lappend ys $y
        }
        set rect [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
        dict lappend rects [dict get $element layer]/[dict get $element datatype] $rect
    }
    set found {}
    foreach contact [dict get $rects 66/44] {
        lassign $contact x1 y1 x2 y2
        foreach {layer} {65/44 64/20} {
            set inside 0
            foreach rect [dict get $rects $layer] {
                lassign $rect a b c d
                if {$a <= $x1 && $b <= $y1 && $c >= $x2 && $d >= $y2} {
                    set inside 1
                }
            }
            if {!$inside} {
                break
            }
        }
        if {$inside} {
            lappend found $contact
        }
    }
    if {[llength $found] != 1} {
        error "zr_tap_1 holds [llength $found] licons over tap diffusion in its nwell, not one"
    }
    set dbu_nm [expr {round([dict get $library dbu_um] * 1000)}]
    lassign [lindex $found 0] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) * $dbu_nm / 2}] [expr {($y1 + $y2) * $dbu_nm / 2}]]
}

case qa_checks/tap_figure_from_contact {
    set cells {zr_tap_1 zr_fill_1 zr_fill_2 zr_decap_4 zr_decap_8 zr_diode_2 zr_tiehi_1 zr_tielo_1 zr_base zr_inv_2
               zr_buf_1 zr_nand2_1 zr_nor2_1 zr_aoi21_1}
    set arguments [list --template tech/zr_template.tcl --out [file join $checks_test::folder zr_taps]]
    foreach cell $cells {
        foreach view {lef gds} {
            set path [file join build $view $cell.$view]
            if {![file exists $path]} {
                error "$path is not there: run make views first"
            }
            lappend arguments --$view $path
        }
    }
    lappend arguments --lef build/lef/zr_site.lef --lef [file join $::env(FLOW_HOME) platforms sky130hd lef sky130_fd_sc_hd.tlef]
    lassign [qa_run $arguments] code output
    expect {$code == 0 && [regexp -line {^QA PASS: zr$} $output]} "exit $code: [string range $output end-2000 end]"
    if {![regexp -line {^taps: the farthest site lies (\S+) um} $output -> kit]} {
        error "the report gives no farthest site"
    }

    lassign [checks_test::tap_contact build/gds/zr_tap_1.gds] cx cy
    set template [qa::read_template tech/zr_template.tcl]
    set pitch [dict get $template tap_pitch_sites]
    set site [qa::tnm $template site_width]
    lassign [lmap value [dict get $template nwell] {qa::nm $value}] bottom top
    set first $cx
    set second [expr {$pitch * $site + $cx}]
    set worked [expr {max(($second - $first) / 2.0, $cy - $bottom, $top - $cy, $cx, $site - $cx)}]
    expect {$cx == 230 && $cy == 1790} "the contact's centre ($cx, $cy) nm"
    expect {$worked == 14950.0} "worked out: $worked nm"
    expect {[qa::nm $kit] == round($worked)} "the kit's $kit um against $worked nm worked out"
}

# read_drc
proc checks_test::drc_file {name text} {
    variable folder
    file mkdir [file join $folder drc]
    set path [file join $folder drc $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

case qa_checks/read_drc {
    set path [checks_test::drc_file two.txt "10 20 30 40 | Metal1 spacing < 0.14um (met1.2)\n-4 0 6 8 | N-well overlap of N-tap < 0.18um (diff/tap.10)\n"]
    set errors [qa::read_drc $path 2 5]
    expect {$errors eq {{50 100 150 200 {Metal1 spacing < 0.14um (met1.2)}} {-20 0 30 40 {N-well overlap of N-tap < 0.18um (diff/tap.10)}}}} $errors
    expect {[qa::read_drc [checks_test::drc_file none.txt ""] 0 5] eq ""}
}

case qa_checks/read_drc_garbled {
    foreach line {"10 20 30 | three numbers" "10 20 30 40 |" "10 20 30 40 why" "10.5 20 30 40 | half a unit"} {
        set path [checks_test::drc_file garbled.txt "10 20 30 40 | first\n$line\n"]
        expect_error "*garbled.txt:2: an unparsed DRC line*" {qa::read_drc $path 2 5}
    }
    set path [checks_test::drc_file count.txt "10 20 30 40 | first\n50 60 70 80 | second\n"]
    expect_error "*count.txt holds 2 DRC errors, and Magic counted 3" {qa::read_drc $path 3 5}
    expect_error "*count.txt holds 2 DRC errors, and Magic counted 1" {qa::read_drc $path 1 5}
    expect_error "*nowhere.txt is not there" {qa::read_drc [file join $checks_test::folder drc nowhere.txt] 0 5}
}

# N-well gaps on made-up arrays: cells 920 or 460 nm wide, each with one n-well over the template's band, from
# x1 to x2 of its own
proc checks_test::well_cell {width x1 x2} {
    return [dict create bbox [list 0 0 $width 2380] rects [dict create nwell [list [list $x1 1190 $x2 2380]]] labels {}]
}

# arrays of rows, each a list of cells placed from x = 0, N in even rows and FS in odd ones
proc checks_test::well_arrays {geometries rows} {
    set instances [dict create]
    set row_ids {}
    set r 0
    foreach row $rows {
        set x 0
        set ids {}
        set k 0
        foreach cell $row {
            set width [lindex [dict get $geometries $cell bbox] 2]
            set id r${r}_$k
            dict set instances $id [dict create cell $cell row $r orient [expr {$r % 2 ? "FS" : "N"}] x $x \
                y [expr {$r * 2380}] width $width]
            lappend ids $id
            incr x $width
            incr k
        }
        lappend row_ids $ids
        incr r
    }
    return [dict create instances $instances row_ids $row_ids geometries $geometries height 2380]
}

namespace eval checks_test {
    # full, and n-wells that stop one grid step short of the right side, of the left side, or of both
    variable wells [dict create \
        full [checks_test::well_cell 920 0 920] also [checks_test::well_cell 460 0 460] \
        right [checks_test::well_cell 460 0 455] left [checks_test::well_cell 460 5 460] both [checks_test::well_cell 920 5 915]]
    variable well_template {nwell {1.19 2.38}}
}

case qa_checks/wells_no_gap {
    foreach rows {{{full also}} {{also full}} {{full full also} {also full full}}} {
        set findings [qa::well_findings [checks_test::well_arrays $checks_test::wells $rows] $checks_test::well_template]
        expect {$findings eq ""} "$rows: $findings"
    }
}

case qa_checks/wells_gap_at_a_boundary {
    foreach {rows where cells} {
        {{right also}} {row 0 at x = 0.455 um} {also (N) and right (N)}
        {{also left}} {row 0 at x = 0.460 um} {also (N) and left (N)}
    } {
        set findings [qa::well_findings [checks_test::well_arrays $checks_test::wells $rows] $checks_test::well_template]
        expect {$findings eq [list [list $where "an n-well gap 0.005 um wide and 1.190 um high at $cells (1 place)"]]} "$rows: $findings"
    }
}

# a cell with a gap at both sides, before and after a full one: one gap at the row's end, one at the boundary
case qa_checks/wells_gap_either_order {
    foreach {rows boundary end} {
        {{both full}} {{row 0 at x = 0.915 um} {an n-well gap 0.005 um wide and 1.190 um high at both (N) and full (N) (1 place)}}
                      {{row 0 at x = 0.000 um} {an n-well gap 0.005 um wide and 1.190 um high at both (N) (1 place)}}
        {{full both}} {{row 0 at x = 0.920 um} {an n-well gap 0.005 um wide and 1.190 um high at both (N) and full (N) (1 place)}}
                      {{row 0 at x = 1.835 um} {an n-well gap 0.005 um wide and 1.190 um high at both (N) (1 place)}}
    } {
        set findings [qa::well_findings [checks_test::well_arrays $checks_test::wells $rows] $checks_test::well_template]
        expect {[llength $findings] == 2} "$rows: $findings"
        expect {$boundary in $findings} "$rows: $findings"
        expect {$end in $findings} "$rows: $findings"
    }
}

# row 1 stands in FS, so its band runs from y = 2380 to 3570 nm
case qa_checks/wells_gap_in_a_flipped_row {
    set findings [qa::well_findings [checks_test::well_arrays $checks_test::wells {{full also} {right also full}}] $checks_test::well_template]
    expect {$findings eq {{{row 1 at x = 0.455 um} {an n-well gap 0.005 um wide and 1.190 um high at also (FS) and right (FS) (1 place)}}}} $findings
}

# The tiny library drawn by Magic: whole, with n-wells one grid step short of each cell's right side, or with
# tiny_fill_2's VPWR rail cut in two. Returns the kit's {exit_code output} on it, with --report-only or not.
proc checks_test::tiny {variant {report_only 1}} {
    variable tiny_built
    set folder [file join build tests qa_kit tiny $variant]
    if {$variant ni $tiny_built} {
        scratch qa_kit tiny/$variant
        set settings [dict get {whole {TINY_NWELL_SHORT 0 TINY_RAIL_GAP 0} short {TINY_NWELL_SHORT 0.005 TINY_RAIL_GAP 0}
            rail_gap {TINY_NWELL_SHORT 0 TINY_RAIL_GAP 1}} $variant]
        lassign [magic_run qa_kit/tiny/$variant tests/cases/qa_kit/tiny_cells.tcl $settings] failed output
        if {$failed || ![regexp -line {^TINY DONE$} $output]} {
            error "Magic did not draw the tiny library: [string range $output end-1500 end]"
        }
        lappend tiny_built $variant
    }
    set arguments [list --template tests/cases/qa_kit/tiny_template.tcl --out [file join $folder run]]
    if {$report_only} {
        lappend arguments --report-only
    }
    lappend arguments --lef tests/cases/qa_kit/tiny_site.lef
    foreach cell {tiny_tap_1 tiny_fill_1 tiny_fill_2} {
        lappend arguments --lef [file join $folder $cell.lef] --gds [file join $folder $cell.gds]
    }
    return [qa_run $arguments]
}

case qa_checks/tiny_wells_whole {
    lassign [checks_test::tiny whole] code output
    expect {$code == 0} "exit $code: [string range $output end-2000 end]"
    expect {[regexp -line {^\| wells \| clean \| 0 \|} $output]} $output
    expect {![string match "*FINDING wells*" $output]} $output
    expect {[regexp -line {^QA REPORT: .* every check ran$} $output]} $output
}

case qa_checks/tiny_wells_short {
    lassign [checks_test::tiny short] code output
    expect {$code == 0} "exit $code: [string range $output end-2000 end]"
    expect {[regexp -line {^\| wells \| found \| [1-9]} $output]} $output
    expect {[regexp -line {^FINDING wells row 0 at x = \S+ um: an n-well gap 0.005 um wide and 1.190 um high at } $output]} $output
}

# A VPWR rail cut inside a cell can be joined again through the n-well and the taps on either side. The run must
# fail, and the rails check must name the break.
case qa_checks/tiny_rail_gap_fails {
    lassign [checks_test::tiny rail_gap 0] code output
    expect {$code == 1} "exit $code: [string range $output end-2000 end]"
}

case qa_checks/tiny_rail_gap_rails_finding {
    lassign [checks_test::tiny rail_gap] code output
    expect {[regexp -line {^FINDING rails .*VPWR is not one net.*tiny_fill_2} $output]} [string range $output end-3000 end]
}

# Rail metal on made-up arrays: cells 460 or 920 nm wide with met1 rails 480 nm wide centred on y = 0 (VGND) and
# y = 2380 (VPWR), whole or cut where each case says
proc checks_test::rail_cell {width vgnd {vpwr ""} {others {}}} {
    if {$vpwr eq ""} {
        set vpwr [list [list 0 2140 $width 2620]]
    }
    set rects [dict create metal1 [concat $vgnd $vpwr]]
    foreach {type list} $others {
        dict set rects $type $list
    }
    return [dict create bbox [list 0 0 $width 2380] rects $rects labels {}]
}

namespace eval checks_test {
    # whole rails; VGND one grid step short of the right side or of both sides; VPWR one step short of the right
    # side; VGND in two pieces; VGND short of the right side with an mcon (viali) over the last step; VGND one
    # step too thin at its bottom edge
    variable rails [dict create \
        full [checks_test::rail_cell 460 {{0 -240 460 240}}] \
        wide [checks_test::rail_cell 920 {{0 -240 920 240}}] \
        gnd_right [checks_test::rail_cell 460 {{0 -240 455 240}}] \
        gnd_both [checks_test::rail_cell 920 {{5 -240 915 240}}] \
        pwr_right [checks_test::rail_cell 460 {{0 -240 460 240}} {{0 2140 455 2620}}] \
        split [checks_test::rail_cell 460 {{0 -240 200 240} {150 -240 460 240}}] \
        mcon [checks_test::rail_cell 460 {{0 -240 455 240}} "" {viali {{455 -240 460 240}}}] \
        thin [checks_test::rail_cell 460 {{0 -235 460 240}}]]
    variable rail_template {rail_width 0.48 rail_layer met1 rails {VGND VPWR}}
}

proc checks_test::rail_findings {rows} {
    return [qa::rail_metal_findings [checks_test::well_arrays $checks_test::rails $rows] $checks_test::rail_template]
}

case qa_checks/rail_metal_touching {
    foreach rows {{{full wide full}} {{wide full}} {{full split wide}} {{split full} {wide full full}} {{full full} {full full} {full full}}} {
        set findings [checks_test::rail_findings $rows]
        expect {$findings eq ""} "$rows: $findings"
    }
}

# a 5 nm gap in the outer VGND rail of the bottom row, at a boundary
case qa_checks/rail_metal_gap_at_a_boundary {
    set findings [checks_test::rail_findings {{gnd_right full}}]
    expect {$findings eq {{{row 0 at x = 0.455 um} {the VGND rail's met1 leaves a gap 0.005 um wide and 0.480 um high at full (N) and gnd_right (N) (1 place)}}}} $findings
}

# a cell cut at both sides, before and after a whole one: one gap at the row's end, one at the boundary
case qa_checks/rail_metal_gap_either_order {
    foreach {rows boundary end} {
        {{gnd_both wide}} {{row 0 at x = 0.915 um} {the VGND rail's met1 leaves a gap 0.005 um wide and 0.480 um high at gnd_both (N) and wide (N) (1 place)}}
                          {{row 0 at x = 0.000 um} {the VGND rail's met1 leaves a gap 0.005 um wide and 0.480 um high at gnd_both (N) (1 place)}}
        {{wide gnd_both}} {{row 0 at x = 0.920 um} {the VGND rail's met1 leaves a gap 0.005 um wide and 0.480 um high at gnd_both (N) and wide (N) (1 place)}}
                          {{row 0 at x = 1.835 um} {the VGND rail's met1 leaves a gap 0.005 um wide and 0.480 um high at gnd_both (N) (1 place)}}
    } {
        set findings [checks_test::rail_findings $rows]
        expect {[llength $findings] == 2} "$rows: $findings"
        expect {$boundary in $findings} "$rows: $findings"
        expect {$end in $findings} "$rows: $findings"
    }
}

# the same cut in the top row, placed FS, whose VGND rail is the array's top edge
case qa_checks/rail_metal_gap_in_the_top_row {
    set findings [checks_test::rail_findings {{full full} {gnd_right full}}]
    expect {$findings eq {{{row 1 at x = 0.455 um} {the VGND rail's met1 leaves a gap 0.005 um wide and 0.480 um high at full (FS) and gnd_right (FS) (1 place)}}}} $findings
}

# VPWR shared by rows 0 and 1, cut at the same x in both
# each row's own cells must cover its rails, so a cut in a shared rail is found in each row that has it, and a
# cut in one row alone is found although the facing row's rail covers it
case qa_checks/rail_metal_gap_in_a_shared_rail {
    set findings [checks_test::rail_findings {{pwr_right full} {pwr_right full}}]
    expect {$findings eq {{{row 0 at x = 0.455 um} {the VPWR rail's met1 leaves a gap 0.005 um wide and 0.480 um high at full (N) and pwr_right (N) (1 place)}} {{row 1 at x = 0.455 um} {the VPWR rail's met1 leaves a gap 0.005 um wide and 0.480 um high at full (FS) and pwr_right (FS) (1 place)}}}} $findings
    set findings [checks_test::rail_findings {{pwr_right full} {full full}}]
    expect {$findings eq {{{row 0 at x = 0.455 um} {the VPWR rail's met1 leaves a gap 0.005 um wide and 0.480 um high at full (N) and pwr_right (N) (1 place)}}}} $findings
}

# one kind of gap at two boundaries is one finding of 2 places, at the first
case qa_checks/rail_metal_places {
    set findings [checks_test::rail_findings {{gnd_right full gnd_right full}}]
    expect {$findings eq {{{row 0 at x = 0.455 um} {the VGND rail's met1 leaves a gap 0.005 um wide and 0.480 um high at full (N) and gnd_right (N) (2 places)}}}} $findings
}

# an mcon (viali) is met1 to Magic: where the metal1 stops and the mcon goes on, the rail is whole
case qa_checks/rail_metal_mcon_covers {
    expect {[checks_test::rail_findings {{mcon full}}] eq ""}
    expect {[checks_test::rail_findings {{full mcon} {mcon full}}] eq ""}
    # the same rail without its mcon has the gap
    expect {[llength [checks_test::rail_findings {{gnd_right full}}]] == 1}
}

# a rail one grid step thinner than the template's rail width leaves a strip along its edge
case qa_checks/rail_metal_too_thin {
    set findings [checks_test::rail_findings {{thin wide}}]
    expect {[llength $findings] == 1} $findings
    lassign [lindex $findings 0] where what
    expect {$where eq "row 0 at x = 0.000 um"} $where
    expect {[string match "the VGND rail's met1 leaves a gap 0.460 um wide and 0.005 um high at *thin (N)*" $what]} $what
}

# The tapped library: every fill carries its own taps, so the extracted rails join through the wells and the
# substrate wherever the metal is cut. tiny_fill_1's VGND rail stops 0.14 um short of its right side in the cut
# variant. Returns the kit's {exit_code output} with --report-only.
proc checks_test::tapped {variant} {
    set folder [scratch qa_kit tapped/$variant]
    set short [dict get {whole 0 cut 0.14} $variant]
    lassign [magic_run qa_kit/tapped/$variant tests/cases/qa_kit/tiny_tapped_cells.tcl \
        [list TINY_FILL_TAP 0.175 TINY_VGND_SHORT $short]] failed output
    if {$failed || ![regexp -line {^TINY DONE$} $output]} {
        error "Magic did not draw the tapped library: [string range $output end-1500 end]"
    }
    set arguments [list --template tests/cases/qa_kit/tiny_template.tcl --out [file join $folder run] --report-only]
    lappend arguments --lef tests/cases/qa_kit/tiny_site.lef
    foreach cell {tiny_tap_1 tiny_fill_1 tiny_fill_2} {
        lappend arguments --lef [file join $folder $cell.lef] --gds [file join $folder $cell.gds]
    }
    return [qa_run $arguments]
}

case qa_checks/tapped_rail_cut {
    lassign [checks_test::tapped cut] code output
    expect {$code == 0 && [regexp -line {^QA REPORT: .* every check ran$} $output]} "exit $code: [string range $output end-2000 end]"
    expect {[regexp -line {^\| rails \| found \| [1-9]} $output]} $output
    expect {[regexp -line {^FINDING rails row 0 at x = \S+ um: the VGND rail's met1 leaves a gap 0.140 um wide and 0.480 um high at .*tiny_fill_1 \(N\)} $output]} $output
}

case qa_checks/tapped_rail_whole {
    lassign [checks_test::tapped whole] code output
    expect {$code == 0 && [regexp -line {^QA REPORT: .* every check ran$} $output]} "exit $code: [string range $output end-2000 end]"
    expect {[regexp -line {^\| rails \| clean \| 0 \|} $output]} $output
    expect {![string match "*FINDING rails*" $output]} $output
}

# N-well notches: one inside a cell, clear of its sides; the same reaching the cell's left side; and one kept
# 5 nm from the side by a sliver of n-well
namespace eval checks_test {
    variable notches [dict create \
        also [checks_test::well_cell 460 0 460] \
        notch [dict create bbox {0 0 920 2380} rects {nwell {{0 1190 300 2380} {300 1310 620 2380} {620 1190 920 2380}}} labels {}] \
        notch_side [dict create bbox {0 0 920 2380} rects {nwell {{0 1310 320 2380} {320 1190 920 2380}}} labels {}] \
        notch_near [dict create bbox {0 0 920 2380} rects {nwell {{0 1190 5 2380} {5 1310 325 2380} {325 1190 920 2380}}} labels {}]]
}

case qa_checks/wells_notch_inside_a_cell {
    set qa::notes {}
    set findings [qa::well_findings [checks_test::well_arrays $checks_test::notches {{also notch also}}] $checks_test::well_template]
    set notes $qa::notes
    set qa::notes {}
    expect {$findings eq ""} $findings
    expect {$notes eq {{wells {row 0 at x = 0.760 um: an n-well notch 0.320 um wide and 0.120 um high inside notch (N), clear of its sides (1 place)}}}} $notes
}

case qa_checks/wells_notch_at_a_side {
    set qa::notes {}
    foreach {rows where cells} {
        {{also notch_side also}} {row 0 at x = 0.460 um} {also (N) and notch_side (N)}
        {{notch_side also}} {row 0 at x = 0.000 um} {notch_side (N)}
    } {
        set findings [qa::well_findings [checks_test::well_arrays $checks_test::notches $rows] $checks_test::well_template]
        expect {$findings eq [list [list $where "an n-well gap 0.320 um wide and 0.120 um high at $cells (1 place)"]]} "$rows: $findings"
    }
    set notes $qa::notes
    set qa::notes {}
    expect {$notes eq ""} $notes
}

# one grid step from the side the notch is the cell's own, a note
case qa_checks/wells_notch_near_a_side {
    set qa::notes {}
    set findings [qa::well_findings [checks_test::well_arrays $checks_test::notches {{also notch_near also}}] $checks_test::well_template]
    set notes $qa::notes
    set qa::notes {}
    expect {$findings eq ""} $findings
    expect {[llength $notes] == 1 && [string match "*row 0 at x = 0.465 um: an n-well notch 0.320 um wide*" [lindex $notes 0 1]]} $notes
}

# The report prints a note as a NOTE line, and a note alone does not fail the run. qa::report writes its lines
# to report.txt and to stdout, which is held back here.
case qa_checks/report_note_line {
    set folder [scratch qa_kit report_note]
    set qa::findings {}
    set qa::failures {}
    set qa::notes {}
    qa::well_findings [checks_test::well_arrays $checks_test::notches {{also notch also}}] $checks_test::well_template
    rename ::puts ::checks_test::real_puts
    proc ::puts {args} {
        if {[llength $args] > 1} {
            ::checks_test::real_puts {*}$args
        }
    }
    try {
        set code [qa::report {report_only 0} [dict create template {library tiny} out $folder] "" {} 0.1]
    } finally {
        rename ::puts ""
        rename ::checks_test::real_puts ::puts
        set qa::notes {}
    }
    set lines [split [qa::slurp [file join $folder report.txt]] \n]
    expect {$code == 0} "exit $code: [join $lines \n]"
    expect {"NOTE wells row 0 at x = 0.760 um: an n-well notch 0.320 um wide and 0.120 um high inside notch (N), clear of its sides (1 place)" in $lines} [join $lines \n]
    expect {"QA PASS: tiny" in $lines} [join $lines \n]
    expect {![string match "*FINDING*" [join $lines \n]]} [join $lines \n]
}

# A DRC error box where two copies of one cell meet names the junction, not the inside of the cell
case qa_checks/drc_junction_of_one_cell {
    set arrays [checks_test::well_arrays $checks_test::rails {{full full full}}]
    dict set arrays drc {{440 0 480 100 {Metal1 spacing < 0.14um (met1.2)}}}
    set findings [qa::drc_findings $arrays]
    expect {[llength $findings] == 1} $findings
    expect {[string match "*where full (N) meets full (N)*" [lindex $findings 0 1]]} $findings
}
