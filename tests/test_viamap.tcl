# via-map tool: descriptions, netlists, z3 verdicts and the geometry checks
source fabric/viamap.tcl
source fabric/family.tcl

namespace eval viamap_test {
    variable scratch [file join build tests viamap]
    variable cases [file join tests cases viamap]
    variable functions {zr_inv_2 zr_buf_1 zr_nand2_1 zr_nor2_1 zr_aoi21_1}
}
file delete -force $viamap_test::scratch
file mkdir $viamap_test::scratch

proc viamap_test::case_file {name} {
    variable cases
    return [file join $cases $name]
}

proc viamap_test::one_pair {} {
    return [viamap::read_description [viamap_test::case_file one_pair.tcl]]
}

proc viamap_test::inverter {} {
    return [viamap::read_netlist [viamap_test::case_file inv_1.spice]]
}

proc viamap_test::functions {} {
    variable functions
    return [lmap cell $functions {viamap::read_netlist [file join cells $cell.spice]}]
}

proc viamap_test::solve {base targets {minimize 1}} {
    variable scratch
    return [viamap::solve $base $targets $scratch $minimize]
}

# the chosen base of the study, with all its options still open
proc viamap_test::chosen_base {} {
    set handle [open [file join fabric bases.tcl]]
    set bases [read $handle]
    close $handle
    dict for {name entry} $bases {
        if {[dict exists $entry chosen] && [dict get $entry chosen]} {
            return [viamap::check_description [family::[dict get $entry family] $name [dict get $entry spec]] "base $name"]
        }
    }
    error "fabric/bases.tcl marks no base as chosen"
}

proc viamap_test::columns {base} {
    return [lsort [lmap name [dict keys [dict get $base conductors]] {
        if {[dict get $base conductors $name kind] ne "column"} continue
        set name
    }]]
}

# Each column is joined to its rail for good (option rail_COLUMN on) or never touches its rail contact (off).
# A rail column keeps its line contact, and a signal column may leave its line contact out in a function.
proc viamap_test::tied_base {base} {
    foreach column [viamap_test::columns $base] {
        set rail [expr {[string index $column 0] eq "N" ? "VGND" : "VPWR"}]
        dict set base options rail_$column {}
        dict set base contacts ${column}_rail when rail_$column
        dict set base links tie_$column [dict create joins [list $column $rail] when rail_$column]
    }
    dict set base name [dict get $base name]_tied
    return [viamap::check_description $base "tied base"]
}

# Each column's rail contact and line contact are exclusive options, at most one of them chosen.
proc viamap_test::exclusive_base {base} {
    foreach column [viamap_test::columns $base] {
        dict set base options rail_$column {}
        dict set base options line_$column {}
        dict lappend base rules [list !rail_$column !line_$column]
        dict set base contacts ${column}_rail when rail_$column
        dict set base contacts ${column}_line when line_$column
    }
    dict set base name [dict get $base name]_exclusive
    return [viamap::check_description $base "exclusive base"]
}

# rail or signal columns

# The tied base is at least as permissive as the chosen base with each column tied once and for all. Take
# such a base's configurations of the five functions, and set rail_COLUMN where a column is tied to its rail.
# A rail column is then at its rail in every function as before, and a signal column reaches its line through
# the line contact, placed in every function, with no rail contact. Every other option and contact is as
# before, so this is an answer of the tied base. The tied base allows more: a rail column may still use its
# line contact, a signal column may leave it out, and its line may carry a rail. So unsat here is unsat for
# every fixed assignment of the columns.
case viamap/rail_or_signal_tied {
    set result [viamap_test::solve [viamap_test::tied_base [viamap_test::chosen_base]] [viamap_test::functions] 0]
    expect {[dict get $result status] eq "unsat"}
}

# each function alone fits the tied base, so the verdict above comes from sharing one assignment
case viamap/rail_or_signal_tied_each_alone {
    set base [viamap_test::tied_base [viamap_test::chosen_base]]
    foreach cell $viamap_test::functions target [viamap_test::functions] {
        set result [viamap_test::solve $base [list $target] 0]
        expect {[dict get $result status] eq "sat"} "$cell alone on the tied base"
    }
}

# The exclusive base is at least as permissive as a fixed tie in which a rail column never reaches its line,
# because a tie's contact may be placed in every function and may also be left out.
case viamap/rail_or_signal_exclusive {
    set result [viamap_test::solve [viamap_test::exclusive_base [viamap_test::chosen_base]] [viamap_test::functions] 0]
    expect {[dict get $result status] eq "unsat"}
}

# a small base with a known answer

# With L2 no pin, Y must reach L1, so the left column carries Y and the right one its rails.
case viamap/one_pair_inverter {
    set base [viamap_test::one_pair]
    dict set base conductors L2 pin 0
    set result [viamap_test::solve $base [list [viamap_test::inverter]]]
    expect {[dict get $result status] eq "sat"}
    set answer [lindex [dict get $result targets] 0]
    expect {[dict get $answer contacts] eq {gate_pad n1_line n2_rail p1_line p2_rail pad_line}} [dict get $answer contacts]
    expect {[lsort [dict get $answer placements]] eq {{MN XN 0} {MP XP 0}}} [dict get $answer placements]
    set nets [dict get $answer nets]
    foreach {conductor net} {P1 Y N1 Y L1 Y P2 VPWR N2 VGND G1 A PAD A L3 A} {
        expect {[dict get $nets $conductor] eq $net} "$conductor on [dict get $nets $conductor]"
    }
    expect {![dict exists $nets L2]} "L2 floats"
}

case viamap/one_pair_inverter_mirrored {
    set base [viamap_test::one_pair]
    dict set base conductors L1 pin 0
    set result [viamap_test::solve $base [list [viamap_test::inverter]]]
    expect {[dict get $result status] eq "sat"}
    set answer [lindex [dict get $result targets] 0]
    expect {[dict get $answer contacts] eq {gate_pad n1_rail n2_line p1_rail p2_line pad_line}} [dict get $answer contacts]
    expect {[lsort [dict get $answer placements]] eq {{MN XN 1} {MP XP 1}}} [dict get $answer placements]
}

# without the pad's mcon, A reaches no pin
case viamap/one_pair_no_input_pin {
    set base [viamap_test::one_pair]
    dict unset base contacts pad_line
    set result [viamap_test::solve $base [list [viamap_test::inverter]]]
    expect {[dict get $result status] eq "unsat"}
}

# garbled and missing descriptions

case viamap/description_rect_three_numbers {
    expect_error "viamap: *rect_three.tcl: conductor P1 has a garbled rectangle '0.115 1.725 0.285'" {
        viamap::read_description [viamap_test::case_file rect_three.tcl]
    }
}

case viamap/description_rect_reversed {
    set base [viamap_test::one_pair]
    dict set base conductors P1 rects {{0.285 1.725 0.115 2.465}}
    expect_error "viamap: description: conductor P1 has a garbled rectangle*" {viamap::check_description $base}
}

case viamap/description_unknown_layer {
    set base [viamap_test::one_pair]
    dict set base conductors L1 layer met2
    expect_error "viamap: description: conductor L1 is on 'met2', not li1, met1 or poly" {viamap::check_description $base}
}

case viamap/description_unknown_contact_layer {
    set base [viamap_test::one_pair]
    dict set base contacts pad_line layer via
    expect_error "viamap: description: contact pad_line must be an mcon or a licon" {viamap::check_description $base}
}

case viamap/description_unknown_conductor {
    set base [viamap_test::one_pair]
    dict set base contacts p1_rail joins {P1 VDD}
    expect_error "viamap: description: contacts entry p1_rail joins the unknown conductor VDD" {viamap::check_description $base}
}

case viamap/description_no_contacts {
    expect_error "viamap: *no_contacts.tcl has no contacts section" {
        viamap::read_description [viamap_test::case_file no_contacts.tcl]
    }
}

case viamap/description_device_without_pair {
    set base [viamap_test::one_pair]
    dict unset base devices MP pair
    expect_error "viamap: description: device MP has no pair" {viamap::check_description $base}
}

case viamap/description_rail_without_net {
    set base [viamap_test::one_pair]
    dict unset base conductors VGND net
    expect_error "viamap: description: rail VGND names no net" {viamap::check_description $base}
}

case viamap/description_not_a_dict {
    expect_error "viamap: *not_a_dict.tcl is not a Tcl dict of sections" {
        viamap::read_description [viamap_test::case_file not_a_dict.tcl]
    }
}

case viamap/description_missing_file {
    expect_error "viamap: the base description * is not there" {
        viamap::read_description [file join $viamap_test::scratch absent.tcl]
    }
}

# a misspelt key leaves L1 with no shape at all
case viamap/description_misspelt_rects {
    set base [viamap_test::one_pair]
    dict set base conductors L1 [dict create layer met1 kind line pin 1 rect {{0.055 0.435 0.345 1.945}}]
    expect_error "viamap: *L1*" {viamap::check_description $base}
}

# A Tcl dict keeps the last of two entries of one name, so the first P1 would vanish unseen.
case viamap/description_conductor_twice {
    expect_error "viamap: *P1*" {
        viamap::read_description [viamap_test::case_file conductor_twice.tcl]
    }
}

# ports and nets of target netlists

case viamap/netlist_port_twice {
    expect_error "viamap: *ports_twice.spice: two ports of zr_test_twice share the net Y" {
        viamap::read_netlist [viamap_test::case_file ports_twice.spice]
    }
}

# SPICE names are case-insensitive, so Y and y are one net named twice on the .subckt line
case viamap/netlist_port_case {
    expect_error "viamap: *ports_case.spice: two ports of zr_test_case share the net*" {
        viamap::read_netlist [viamap_test::case_file ports_case.spice]
    }
}

# the output vgnd is the ground rail under another case
case viamap/netlist_output_rail {
    expect_error "viamap: *output_rail.spice*vgnd*" {
        viamap::read_netlist [viamap_test::case_file output_rail.spice]
    }
}

# z3 that can't decide

# The child has an empty PATH and its own tclsh, so it must fail to start z3 and print no verdict.
case viamap/z3_missing {
    set bin [file join $viamap_test::scratch empty_bin]
    file mkdir $bin
    set script {
        source fabric/viamap.tcl
        set base [viamap::read_description tests/cases/viamap/one_pair.tcl]
        set target [viamap::read_netlist tests/cases/viamap/inv_1.spice]
        set result [viamap::solve $base [list $target] build/tests/viamap/z3_missing 0]
        puts "status [dict get $result status]"
    }
    set path [file join $viamap_test::scratch z3_missing.tcl]
    set handle [open $path w]
    puts $handle $script
    close $handle
    set failed [catch {exec env PATH=[file normalize $bin] [info nameofexecutable] $path 2>@1} output]
    expect {$failed} "the child ran to its end: $output"
    expect {![regexp {status (sat|unsat)} $output]} $output
    expect {[string match "*couldn't execute \"z3\"*" $output]} $output
}

case viamap/z3_unknown {
    set saved $viamap::rlimit
    set viamap::rlimit 1
    try {
        expect_error "viamap: z3 gave 'unknown' after 1 rounds*" {
            viamap_test::solve [viamap_test::one_pair] [list [viamap_test::inverter]] 0
        }
    } finally {
        set viamap::rlimit $saved
    }
}

# a z3 that says sat and then gives no model
case viamap/z3_no_model {
    set bin [file join $viamap_test::scratch fake_bin]
    file mkdir $bin
    set handle [open [file join $bin z3] w]
    puts $handle "#!/bin/sh"
    puts $handle {while read -r line; do case "$line" in "(check-sat)") echo sat ;; "(echo"*) echo END ;; esac; done}
    close $handle
    file attributes [file join $bin z3] -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) [file normalize $bin]:$saved
    try {
        expect_error "viamap: z3's answer lacks *" {
            viamap_test::solve [viamap_test::one_pair] [list [viamap_test::inverter]] 0
        }
    } finally {
        set ::env(PATH) $saved
    }
}

# geometry

case viamap/geometry_one_pair_clean {
    set base [viamap_test::one_pair]
    viamap::check_geometry $base
    viamap::check_frozen $base
}

case viamap/geometry_contact_off_conductor {
    set base [viamap_test::one_pair]
    dict set base contacts p1_line rect {0.125 1.745 0.295 1.915}
    expect_error "viamap: contact p1_line does not lie on P1 with 0.0 um to spare" {viamap::check_geometry $base}
}

# met1 0.025 um past an mcon, where 0.03 is needed
case viamap/geometry_mcon_met1_short {
    set base [viamap_test::one_pair]
    dict set base contacts p1_line rect {0.115 1.750 0.285 1.920}
    expect_error "viamap: contact p1_line does not lie on L1 with 0.03 um to spare" {viamap::check_geometry $base}
}

# poly 0.045 um past a licon, where 0.05 is needed
case viamap/geometry_licon_poly_short {
    set base [viamap_test::one_pair]
    dict set base conductors G1 rects {{0.555 0.145 0.705 2.235} {0.500 1.015 0.765 1.285}}
    expect_error "viamap: contact gate_pad does not lie on G1 with 0.05 um to spare" {viamap::check_geometry $base}
}

# li1 past the gate licon on the left and right, then below and above
case viamap/frozen_licon_li1_across {
    set base [viamap_test::one_pair]
    dict set base conductors PAD rects {{0.470 1.065 0.790 1.235}}
    expect_error "viamap: contact gate_pad lacks its li1 enclosure of 0.08 um on two opposite sides" {viamap::check_frozen $base}
    dict set base conductors PAD rects {{0.465 1.065 0.795 1.235}}
    viamap::check_frozen $base
}

case viamap/frozen_licon_li1_along {
    set base [viamap_test::one_pair]
    dict set base conductors PAD rects {{0.545 0.990 0.715 1.310}}
    expect_error "viamap: contact gate_pad lacks its li1 enclosure of 0.08 um on two opposite sides" {viamap::check_frozen $base}
    dict set base conductors PAD rects {{0.545 0.985 0.715 1.315}}
    viamap::check_frozen $base
}

# a short L3, so that only its sides or only its ends can give the pad's mcon 0.06 um
case viamap/frozen_mcon_met1_across {
    set base [viamap_test::one_pair]
    dict set base conductors L3 rects {{0.490 1.035 0.770 1.265}}
    expect_error "viamap: contact pad_line lacks its met1 enclosure of 0.06 um on two opposite sides" {viamap::check_frozen $base}
    dict set base conductors L3 rects {{0.485 1.035 0.775 1.265}}
    viamap::check_frozen $base
}

case viamap/frozen_mcon_met1_along {
    set base [viamap_test::one_pair]
    dict set base conductors L3 rects {{0.515 1.010 0.745 1.290}}
    expect_error "viamap: contact pad_line lacks its met1 enclosure of 0.06 um on two opposite sides" {viamap::check_frozen $base}
    dict set base conductors L3 rects {{0.515 1.005 0.745 1.295}}
    viamap::check_frozen $base
}

# an li1 level X right of N1, then left of N2
case viamap/frozen_li1_space {
    set base [viamap_test::one_pair]
    foreach {near far} {
        {0.450 0.085 0.600 0.400} {0.455 0.085 0.605 0.400}
        {0.660 0.085 0.810 0.400} {0.655 0.085 0.805 0.400}
    } {
        dict set base conductors X [dict create layer li1 kind level rects [list $near]]
        expect_error "viamap: li1 shapes * and * of different conductors are closer than 0.17 um" {viamap::check_frozen $base}
        dict set base conductors X [dict create layer li1 kind level rects [list $far]]
        viamap::check_frozen $base
    }
}

# the same 0.165 um gap within one conductor, through a link
case viamap/frozen_li1_space_linked {
    set base [viamap_test::one_pair]
    dict set base conductors X [dict create layer li1 kind level rects {{0.450 0.085 0.600 0.400}}]
    dict set base links N1_X [dict create joins {N1 X} rects {{0.285 0.300 0.450 0.400}}]
    viamap::check_frozen $base
}

case viamap/frozen_met1_space {
    set base [viamap_test::one_pair]
    dict set base conductors L3 rects {{0.480 0.435 0.775 1.945}}
    expect_error "viamap: met1 shapes * and * of different conductors are closer than 0.14 um" {viamap::check_frozen $base}
    dict set base conductors L3 rects {{0.485 0.435 0.775 1.945}}
    viamap::check_frozen $base
}

# covering rectangles given in both orders
case viamap/covered_both_orders {
    foreach {first second whole} {
        {0 0 1 1} {1 0 2 1} 1
        {0 0 0.9 1} {1 0 2 1} 0
        {0 0 2 0.6} {0 0.4 2 1} 1
        {0 0 2 0.5} {0 0.6 2 1} 0
        {0 0 1.2 1} {0.8 0.5 2 1} 0
    } {
        expect {[viamap::covered {0 0 2 1} [list $first $second]] == $whole} "$first then $second"
        expect {[viamap::covered {0 0 2 1} [list $second $first]] == $whole} "$second then $first"
    }
}
