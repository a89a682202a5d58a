# QA kit: Magic's .ext files, the rails of the arrays and the shorts between cells
source qa/kit.tcl
source qa/ext.tcl
source qa/checks.tcl

namespace eval ext_test {
    variable cases tests/cases/qa_kit/ext
    variable folder [file join build tests qa_kit ext]
    variable template {rails {VGND VPWR} wells {VNB VPB}}
    variable widths {tap 460 inv 920 fill 460 no_vpwr 460}
}

proc ext_test::path {name} {
    variable cases
    return [file join $cases $name.ext.txt]
}

# the cells of tests/cases/qa_kit/ext, each as qa::ext::read_cell gives it
proc ext_test::cells {} {
    set cells [dict create]
    foreach cell {tap inv fill no_vpwr} {
        dict set cells $cell [qa::ext::read_cell [ext_test::path $cell]]
    }
    return $cells
}

# Instances of rows of cells, each row a list of cell names: returns {instances rows}
proc ext_test::place {rows} {
    variable widths
    set instances [dict create]
    set ids {}
    set r 0
    foreach row $rows {
        set x 0
        set k 0
        set row_ids {}
        foreach cell $row {
            set id r${r}_$k
            dict set instances $id [dict create cell $cell row $r orient [expr {$r % 2 ? "FS" : "N"}] x $x \
                y [expr {$r * 2380}] width [dict get $widths $cell]]
            lappend row_ids $id
            incr x [dict get $widths $cell]
            incr k
        }
        lappend ids $row_ids
        incr r
    }
    return [list $instances $ids]
}

# The merge lines of the files named, in four orders: as written, lines reversed, the two nets of each line
# swapped, and both. Returns the paths of the four copies.
proc ext_test::orders {name files} {
    variable folder
    set header {}
    set merges {}
    foreach file $files {
        foreach line [split [string trim [qa::slurp [ext_test::path $file]]] \n] {
            if {[regexp {^merge "([^"]*)" "([^"]*)"(.*)$} $line -> a b rest]} {
                lappend merges [list $a $b $rest]
            } elseif {![llength $merges]} {
                lappend header $line
            }
        }
    }
    file mkdir $folder
    set paths {}
    foreach {order reverse swap} {written 0 0 reversed 1 0 swapped 0 1 both 1 1} {
        set lines $header
        foreach merge [expr {$reverse ? [lreverse $merges] : $merges}] {
            lassign $merge a b rest
            if {$swap} {
                lassign [list $b $a] a b
            }
            lappend lines "merge \"$a\" \"$b\"$rest"
        }
        set path [file join $folder ${name}_$order.ext]
        set handle [open $path w]
        puts $handle [join $lines \n]
        close $handle
        lappend paths $path
    }
    return $paths
}

# rail findings of a layout in every order of its merge lines, which must agree; returns them
proc ext_test::rails {name rows files} {
    variable template
    lassign [ext_test::place $rows] instances ids
    set cells [ext_test::cells]
    set first ""
    foreach path [ext_test::orders $name $files] {
        set roots [qa::ext::groups [qa::ext::read_merges $path] $instances $cells]
        set findings [qa::ext::rail_findings $ids $roots $instances $cells $template]
        if {$first eq ""} {
            set first [list $findings]
        } elseif {[list $findings] ne $first} {
            error "[file tail $path] gives other rail findings: $findings, not [lindex $first 0]"
        }
    }
    return [lindex $first 0]
}

# short findings of a layout in every order of its merge lines; each order must give the same number of them
proc ext_test::shorts {name rows files} {
    variable template
    lassign [ext_test::place $rows] instances ids
    set cells [ext_test::cells]
    set all {}
    foreach path [ext_test::orders $name $files] {
        set roots [qa::ext::groups [qa::ext::read_merges $path] $instances $cells]
        lappend all [qa::ext::short_findings $roots $instances $cells $template]
    }
    foreach findings [lrange $all 1 end] {
        if {[llength $findings] != [llength [lindex $all 0]]} {
            error "the orders of the merge lines give [join [lmap found $all {llength $found}] {, }] short findings"
        }
    }
    return $all
}

# read_cell
case qa_ext/read_cell {
    set inv [qa::ext::read_cell [ext_test::path inv]]
    expect {[lsort [dict keys [dict get $inv nets]]] eq {A VGND VNB VPB VPWR Y li_52_249#}} [dict keys [dict get $inv nets]]
    expect {[dict get $inv nets VPB] eq "nw" && [dict get $inv nets VNB] eq "pw" && [dict get $inv nets Y] eq "m1"}
    expect {[dict get $inv substrate] eq "VNB"}
    expect {[dict get $inv alias Y] eq "Y"}
    set tap [qa::ext::read_cell [ext_test::path tap]]
    expect {[dict get $tap substrate] eq "VGND" && [lsort [dict keys [dict get $tap nets]]] eq {VGND VPWR}}
}

case qa_ext/read_cell_equiv {
    set cell [qa::ext::read_cell [ext_test::path alias]]
    expect {[dict get $cell alias VPWR_top] eq "VPWR"}
    expect {[dict get $cell alias Y_out] eq "Y"}
    expect {[dict get $cell alias VGND_bottom] eq "VGND"}
    expect {[lsort [dict keys [dict get $cell nets]]] eq {VGND VPWR Y}}
}

# an alias of an alias, written before the line that ties it to a node
case qa_ext/read_cell_equiv_chain {
    set cell [qa::ext::read_cell [ext_test::path alias_chain]]
    expect {[dict exists $cell alias VPWR_b] && [dict get $cell alias VPWR_b] eq "VPWR"}
    expect {[dict exists $cell alias VPWR_a] && [dict get $cell alias VPWR_a] eq "VPWR"} "VPWR_a is not resolved: [dict get $cell alias]"
}

case qa_ext/read_cell_garbled {
    expect_error "*short_node.ext.txt:7: an unparsed node line: node \"A\" 0 0 97" {qa::ext::read_cell [ext_test::path short_node]}
    expect_error "*empty.ext.txt holds no node*" {qa::ext::read_cell [ext_test::path empty]}
    expect_error "*no_node.ext.txt holds no node*" {qa::ext::read_cell [ext_test::path no_node]}
    expect_error "*nowhere.ext.txt is not there" {qa::ext::read_cell [ext_test::path nowhere]}
}

case qa_ext/read_merges_garbled {
    expect_error "*merge_one_net.ext.txt:1: an unparsed merge line*" {qa::ext::read_merges [ext_test::path merge_one_net]}
    expect_error "*nowhere.ext.txt is not there" {qa::ext::read_merges [ext_test::path nowhere]}
    lassign [ext_test::place {{tap inv inv tap}}] instances
    set merges [qa::ext::read_merges [ext_test::path merge_unplaced]]
    expect_error "*names an instance r9_9 that the kit did not place*" {qa::ext::groups $merges $instances [ext_test::cells]}
}

case qa_ext/net_class {
    set cells [ext_test::cells]
    set inv [dict get $cells inv]
    foreach {net class} {Y signal A signal li_52_249# signal VPWR power VPB power VGND ground VNB ground} {
        expect {[qa::ext::net_class $inv $net $ext_test::template] eq $class} "$net is [qa::ext::net_class $inv $net $ext_test::template]"
    }
    expect {[qa::ext::net_class [dict get $cells tap] VGND $ext_test::template] eq "ground"}
    set both [qa::ext::read_cell [ext_test::path alias]]
    # an equiv that names the ground net VPWR
    dict set both alias VPWR VGND
    expect {[qa::ext::net_class $both VGND $ext_test::template] eq "both"}
}

# rails
case qa_ext/rails_joined {
    set findings [ext_test::rails joined {{tap inv fill tap}} {rails_joined}]
    expect {$findings eq ""} $findings
}

case qa_ext/rails_break {
    set findings [ext_test::rails break {{tap inv fill tap}} {rails_break}]
    expect {$findings eq {{{row 0 at x = 1.380 um} {VPWR is not one net: it breaks between inv (N) and fill (N) (1 place)}}}} $findings
}

case qa_ext/rails_vpwr_is_vgnd {
    set findings [ext_test::rails one {{tap inv fill tap}} {rails_vpwr_vgnd}]
    expect {$findings eq {{{row 0} {VPWR and VGND are one net (1 place)}}}} $findings
}

case qa_ext/rails_rows_apart {
    set findings [ext_test::rails apart {{tap fill tap} {tap fill tap}} {rails_two_rows}]
    expect {$findings eq {{{rows 0 and 1} {two rows share a VPWR rail, but their VPWR nets are not joined (1 place)}}}} $findings
    set findings [ext_test::rails together {{tap fill tap} {tap fill tap}} {rails_two_rows_joined}]
    expect {$findings eq ""} $findings
}

case qa_ext/rails_cell_without_vpwr {
    set findings [ext_test::rails no_vpwr {{tap no_vpwr tap}} {rails_no_vpwr}]
    expect {[llength $findings] == 1} $findings
    lassign [lindex $findings 0] where what
    expect {[string match "row 0 at x = *" $where] && [string match "no_vpwr has no net VPWR*" $what]} $findings
}

# shorts
case qa_ext/shorts_none {
    foreach extra {{} join_vpb join_vnb join_substrate} {
        foreach findings [ext_test::shorts none_[join $extra] {{tap inv inv tap}} [list shorts_row {*}$extra]] {
            expect {$findings eq ""} "$extra: $findings"
        }
    }
}

case qa_ext/short_signal_to_signal {
    foreach findings [ext_test::shorts signal {{tap inv inv tap}} {shorts_row short_signal}] {
        expect {[llength $findings] == 1} $findings
        lassign [lindex $findings 0] where what
        expect {$what eq "inv (N) net A is joined to inv (N) net Y (1 place)"} $what
        expect {$where in {{row 0 at x = 0.460 um} {row 0 at x = 1.380 um}}} $where
    }
}

case qa_ext/short_signal_to_power {
    foreach findings [ext_test::shorts power {{tap inv inv tap}} {shorts_row short_power}] {
        expect {[llength $findings] == 1} $findings
        lassign [lindex $findings 0] where what
        expect {[string match "*inv (N) net Y*" $what] && [regexp {net (VPWR|VPB)} $what]} $what
        expect {$where eq "row 0 at x = 0.460 um"} $where
    }
}

case qa_ext/short_own_nets_through_neighbour {
    foreach findings [ext_test::shorts through {{tap inv inv tap}} {shorts_row short_through}] {
        expect {[llength $findings] == 1} $findings
        expect {[string match "*net*is joined to*net*(1 place)" [lindex $findings 0 1]]} $findings
    }
}

case qa_ext/short_power_to_ground {
    foreach findings [ext_test::shorts power_ground {{tap inv fill tap}} {rails_vpwr_vgnd}] {
        expect {[llength $findings] == 1} $findings
        expect {[regexp {net (VPWR|VPB)\M.* is joined to .*net (VGND|VNB)\M|net (VGND|VNB)\M.* is joined to .*net (VPWR|VPB)\M|VSUBS} [lindex $findings 0 1]]} $findings
    }
}

# Magic names a net inside a subcell of an instance as instance/subcell/net, which no cell's .ext lists
# a net of a library cell's own subcell is known by its last name: a signal joined to a neighbour's input is a
# short, and a subcell's VGND joined to the neighbour's VGND is none
case qa_ext/net_inside_a_subcell {
    lassign [ext_test::place {{tap inv inv tap}}] instances
    set cells [ext_test::cells]
    set roots [qa::ext::groups {{r0_1/sub_0/X r0_2/A}} $instances $cells]
    set findings [qa::ext::short_findings $roots $instances $cells $ext_test::template]
    expect {[llength $findings] == 1 && [string match "inv (N) net A is joined to inv (N) net sub_0/X*" [lindex $findings 0 1]]} $findings
    set roots [qa::ext::groups {{r0_1/sub_0/VGND r0_2/VGND}} $instances $cells]
    expect {[qa::ext::short_findings $roots $instances $cells $ext_test::template] eq ""}
}

# A cell with a subcell (as sky130_fd_sc_hd's macro_sparecell) whose neighbours meet its rails through the
# subcell's nets: its own .ext joins them to its VPWR and VGND, so the rails are one net. Without the cell's own
# joins, its VPWR would stand apart.
case qa_ext/rails_through_a_subcell {
    set cells [ext_test::cells]
    dict set cells spare [qa::ext::read_cell [ext_test::path spare]]
    expect {[dict get $cells spare merges] eq {{VPWR sub_0/VPWR} {VGND sub_0/VGND}}} [dict get $cells spare merges]
    set widths $ext_test::widths
    dict set ext_test::widths spare 460
    lassign [ext_test::place {{tap spare tap}}] instances rows
    set ext_test::widths $widths
    set roots [qa::ext::groups [qa::ext::read_merges [ext_test::path rails_spare]] $instances $cells]
    expect {[qa::ext::rail_findings $rows $roots $instances $cells $ext_test::template] eq ""}
    dict set cells spare merges {}
    set roots [qa::ext::groups [qa::ext::read_merges [ext_test::path rails_spare]] $instances $cells]
    set findings [qa::ext::rail_findings $rows $roots $instances $cells $ext_test::template]
    expect {[llength $findings] == 4 && [string match "*VGND is not one net*spare*" [lindex $findings 0 1]]} $findings
}

# A cell that ties its subcell's input to VGND itself (as sky130_fd_sc_hd's macro_sparecell ties its spares'
# inputs) holds a signal joined to ground, which is its own design and no short; the same input joined to a
# neighbour's VPWR is one.
case qa_ext/tied_inside_a_cell {
    set cells [ext_test::cells]
    dict set cells tied [qa::ext::read_cell [ext_test::path tied]]
    set widths $ext_test::widths
    dict set ext_test::widths tied 920
    lassign [ext_test::place {{tap tied tap}}] instances rows
    set ext_test::widths $widths
    set merges [qa::ext::read_merges [ext_test::path shorts_tied]]
    set roots [qa::ext::groups $merges $instances $cells]
    expect {[qa::ext::short_findings $roots $instances $cells $ext_test::template] eq ""}
    expect {[qa::ext::rail_findings $rows $roots $instances $cells $ext_test::template] eq ""}
    set roots [qa::ext::groups [linsert $merges end {r0_1/sub_0/Y r0_2/VPWR}] $instances $cells]
    set findings [qa::ext::short_findings $roots $instances $cells $ext_test::template]
    expect {[llength $findings] == 1 && [string match "*tied (N) net sub_0/Y*" [lindex $findings 0 1]]} $findings
}
