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

# the chosen base of the study (the one that fabric/zr_base.tcl was frozen from), with all its options still open
proc viamap_test::chosen_base {} {
    set name [string trim [dict get [viamap::read_description [file join fabric zr_base.tcl]] name]]
    set handle [open [file join fabric bases.tcl]]
    set bases [read $handle]
    close $handle
    if {![dict exists $bases $name]} {
        error "fabric/bases.tcl has no base $name"
    }
    set entry [dict get $bases $name]
    return [viamap::check_description [family::[dict get $entry family] $name [dict get $entry spec]] "base $name"]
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

# The tool keeps a netlist's order of series devices. OAI21 with its parallel nfets at VGND, as the kit's
# o21ai_1, is the dual of the AOI21 that the base takes, and fits the chosen base with its options open; with
# the parallel nfets at Y it does not.
case viamap/oai21_order {
    set base [viamap_test::chosen_base]
    foreach {order expected} {pair_at_rail sat pair_at_y unsat} {
        set target [viamap::read_netlist [file join fabric functions oai21.$order.spice]]
        set result [viamap::solve $base [list $target] [scratch viamap oai21_$order] 0]
        expect {[dict get $result status] eq $expected} "oai21 with the $order order: [dict get $result status]"
    }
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

# netlists that are refused

case viamap/netlist_two_subckt {
    expect_error "viamap: *two_subckt.spice holds more than one .subckt" {
        viamap::read_netlist [viamap_test::case_file two_subckt.spice]
    }
}

case viamap/netlist_no_subckt {
    expect_error "viamap: *no_subckt.spice holds no .subckt" {
        viamap::read_netlist [viamap_test::case_file no_subckt.spice]
    }
    expect_error "viamap: empty text holds no .subckt" {viamap::parse_netlist "" "empty text"}
}

# An X line is read as a MOS device, so its model must name an nfet or a pfet.
case viamap/netlist_resistor_x {
    expect_error "viamap: *resistor_x.spice: XR is a sky130_fd_pr__res_generic_po, which is no MOS device" {
        viamap::read_netlist [viamap_test::case_file resistor_x.spice]
    }
}

# A line that starts with neither X, M nor a dot is no device the reader knows.
case viamap/netlist_resistor_r {
    expect_error "viamap: *resistor_r.spice: an unparsed line: R1 Y VGND sky130_fd_pr__res_generic_po w=0.33 l=1" {
        viamap::read_netlist [viamap_test::case_file resistor_r.spice]
    }
}

case viamap/netlist_few_fields {
    expect_error "viamap: *few_fields.spice: a device line with too few fields: XN Y A VGND sky130_fd_pr__special_nfet_01v8" {
        viamap::read_netlist [viamap_test::case_file few_fields.spice]
    }
}

# the same line with its w and l, which make up the count of fields without being terminals
case viamap/netlist_few_fields_sized {
    expect_error "viamap: *few_fields_sized.spice: a device line with too few fields: XN Y A VGND *" {
        viamap::read_netlist [viamap_test::case_file few_fields_sized.spice]
    }
}

# the inverter with one rail or well port taken off its .subckt line
case viamap/netlist_missing_port {
    set text [viamap::read_text [viamap_test::case_file inv_1.spice] netlist]
    foreach port {VPWR VGND VPB VNB} {
        set ports {A VGND VNB VPB VPWR Y}
        set ports [lsearch -all -inline -not -exact $ports $port]
        set cut [regsub -line {^\.subckt .*$} $text ".subckt zr_test_inv $ports"]
        regexp -line {^\.subckt .*$} $cut line
        expect {$port ni [lrange $line 2 end]} "$port still on '$line'"
        expect_error "viamap: inv_1 without $port: zr_test_inv has no port $port" {
            viamap::parse_netlist $cut "inv_1 without $port"
        }
    }
}

case viamap/netlist_missing_file {
    set folder [scratch viamap netlist_missing_file]
    expect_error "viamap: the netlist * is not there" {
        viamap::read_netlist [file join $folder absent.spice]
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

# options decided

proc viamap_test::options_base {} {
    return [viamap::read_description [viamap_test::case_file one_pair_options.tcl]]
}

proc viamap_test::choice {on} {
    set chosen [dict create]
    foreach option {pad tall level upper reach bridge line} {
        dict set chosen $option [expr {$option in $on}]
    }
    return $chosen
}

# whether two dicts hold the same keys with the same values, in any order
proc viamap_test::same {first second} {
    if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} {
        return 0
    }
    dict for {key value} $first {
        if {[dict get $second $key] ne $value} {
            return 0
        }
    }
    return 1
}

# what every frozen base keeps or clears, whatever was chosen
proc viamap_test::frozen_sections {base frozen} {
    expect {[dict get $frozen name] eq [dict get $base name]}
    expect {[dict get $frozen sites] eq [dict get $base sites]}
    expect {[dict get $frozen diffusion] eq [dict get $base diffusion]} [dict get $frozen diffusion]
    expect {[viamap_test::same [dict get $frozen devices] [dict get $base devices]]} [dict get $frozen devices]
    expect {[dict get $frozen options] eq {}} [dict get $frozen options]
    expect {[dict get $frozen rules] eq {}} [dict get $frozen rules]
    foreach section {conductors links contacts} {
        dict for {name entry} [dict get $frozen $section] {
            expect {![dict exists $entry when]} "$name keeps its when"
            expect {![dict exists $entry optional_rects]} "$name keeps its optional rectangles"
        }
    }
    viamap::check_description $frozen "frozen base"
}

case viamap/freeze_all_off {
    set base [viamap_test::options_base]
    set frozen [viamap::freeze $base [viamap_test::choice {}]]
    viamap_test::frozen_sections $base $frozen
    set plain [viamap_test::one_pair]
    expect {[lsort [dict keys [dict get $frozen conductors]]] eq [lsort [dict keys [dict get $plain conductors]]]} [dict keys [dict get $frozen conductors]]
    dict for {name conductor} [dict get $plain conductors] {
        if {$name eq "G1"} {
            continue
        }
        expect {[viamap_test::same [dict get $frozen conductors $name] $conductor]} "$name is [dict get $frozen conductors $name]"
    }
    expect {[dict get $frozen conductors G1 rects] eq {{0.555 0.145 0.705 2.235}}} [dict get $frozen conductors G1 rects]
    expect {[dict get $frozen links] eq {}} [dict get $frozen links]
    expect {[lsort [dict keys [dict get $frozen contacts]]] eq [lsort [dict keys [dict get $plain contacts]]]} [dict keys [dict get $frozen contacts]]
}

# G1's pad is listed in rects as well as under its option, and stays once
case viamap/freeze_all_on {
    set base [viamap_test::options_base]
    set frozen [viamap::freeze $base [viamap_test::choice {pad tall level upper reach bridge line}]]
    viamap_test::frozen_sections $base $frozen
    foreach section {conductors links contacts} {
        expect {[lsort [dict keys [dict get $frozen $section]]] eq [lsort [dict keys [dict get $base $section]]]} "$section: [dict keys [dict get $frozen $section]]"
    }
    foreach name {L4 X1 X2} {
        expect {[dict get $frozen conductors $name rects] eq [dict get $base conductors $name rects]} "$name: [dict get $frozen conductors $name]"
    }
    expect {[dict get $frozen conductors G1 rects] eq {{0.555 0.145 0.705 2.235} {0.495 1.015 0.765 1.285}}} [dict get $frozen conductors G1 rects]
    expect {[dict get $frozen conductors L3 rects] eq {{0.485 0.435 0.775 1.945} {0.485 1.945 0.775 2.085}}} [dict get $frozen conductors L3 rects]
    expect {[dict get $frozen links reach_line joins] eq {L4 L2}}
    expect {[dict get $frozen contacts x1_line joins] eq {X1 L3}}
}

# Each entry dropped here is dropped for one cause only: its own option off (reach_line, x1_line, X2 with
# level on and upper off) or an end conductor gone (upper_level, x2_line).
case viamap/freeze_mixed {
    set base [viamap_test::options_base]
    set frozen [viamap::freeze $base [viamap_test::choice {pad level reach}]]
    viamap_test::frozen_sections $base $frozen
    set plain [viamap_test::one_pair]
    expect {[lsort [dict keys [dict get $frozen conductors]]] eq [lsort [concat [dict keys [dict get $plain conductors]] L4 X1]]} [dict keys [dict get $frozen conductors]]
    expect {[viamap_test::same [dict get $frozen conductors X1] {layer li1 kind level rects {{0.465 1.405 0.795 1.575}}}]} [dict get $frozen conductors X1]
    expect {[viamap_test::same [dict get $frozen conductors L4] {layer met1 kind line rects {{1.265 0.435 1.380 1.945}}}]} [dict get $frozen conductors L4]
    expect {[dict get $frozen conductors G1 rects] eq {{0.555 0.145 0.705 2.235} {0.495 1.015 0.765 1.285}}} [dict get $frozen conductors G1 rects]
    expect {[dict get $frozen conductors L3 rects] eq {{0.485 0.435 0.775 1.945}}} [dict get $frozen conductors L3 rects]
    expect {[dict keys [dict get $frozen links]] eq {level_pad}} [dict keys [dict get $frozen links]]
    expect {[viamap_test::same [dict get $frozen links level_pad] {joins {X1 PAD} rects {{0.545 1.235 0.715 1.405}}}]} [dict get $frozen links level_pad]
    expect {[lsort [dict keys [dict get $frozen contacts]]] eq [lsort [dict keys [dict get $plain contacts]]]} [dict keys [dict get $frozen contacts]]
}

# a misspelt option would otherwise count as off and drop every entry that needs level
case viamap/freeze_unknown_option {
    set base [viamap_test::options_base]
    set chosen [viamap_test::choice {pad level reach}]
    dict unset chosen level
    dict set chosen levle 1
    expect_error "viamap: *levle*" {viamap::freeze $base $chosen}
}

# least-cost answers

# The inverter fits with Y on the left columns (P1, N1) or on the right ones (P2, N2). Each side's line contacts
# need that side's option, and the columns carry the areas given.
proc viamap_test::sided {areas} {
    set base [viamap_test::one_pair]
    dict set base name one_pair_sided
    dict set base options [dict create left {} right {}]
    foreach contact {p1_line n1_line} {
        dict set base contacts $contact when left
    }
    foreach contact {p2_line n2_line} {
        dict set base contacts $contact when right
    }
    dict for {column area} $areas {
        dict set base conductors $column area $area
    }
    return [viamap::check_description $base "sided base"]
}

# Left is the cheaper side by signal area, 0.17 against 0.19 um2, though P1 alone is larger than P2.
proc viamap_test::left_cheaper {} {
    return {P1 0.12 N1 0.05 P2 0.10 N2 0.09}
}

proc viamap_test::right_cheaper {} {
    return {P1 0.10 N1 0.09 P2 0.12 N2 0.05}
}

proc viamap_test::pick {name areas objectives {count 1}} {
    set targets [lrepeat $count [viamap_test::inverter]]
    return [viamap::solve [viamap_test::sided $areas] $targets [scratch viamap $name] 1 $objectives]
}

# the side that carries Y in each target of a sat answer
proc viamap_test::sides {result} {
    expect {[dict get $result status] eq "sat"} [dict get $result status]
    set sides {}
    foreach answer [dict get $result targets] {
        set nets [dict get $answer nets]
        set placements [lsort [dict get $answer placements]]
        set on [lmap column {P1 N1 P2 N2} {dict get $nets $column}]
        if {$on eq {Y Y VPWR VGND} && $placements eq {{MN XN 0} {MP XP 0}}} {
            lappend sides left
        } elseif {$on eq {VPWR VGND Y Y} && $placements eq {{MN XN 1} {MP XP 1}}} {
            lappend sides right
        } else {
            error "Y on neither side: columns on $on, placements $placements"
        }
    }
    return $sides
}

case viamap/objective_signal_left {
    set result [viamap_test::pick objective_signal_left [viamap_test::left_cheaper] signal]
    expect {[viamap_test::sides $result] eq {left}} [viamap_test::sides $result]
    expect {[dict get $result costs] eq {1700}} [dict get $result costs]
}

case viamap/objective_signal_right {
    set result [viamap_test::pick objective_signal_right [viamap_test::right_cheaper] signal]
    expect {[viamap_test::sides $result] eq {right}} [viamap_test::sides $result]
    expect {[dict get $result costs] eq {1700}} [dict get $result costs]
}

case viamap/objective_signal_two_targets {
    set result [viamap_test::pick objective_signal_two_targets [viamap_test::right_cheaper] signal 2]
    expect {[viamap_test::sides $result] eq {right right}} [viamap_test::sides $result]
    expect {[dict get $result costs] eq {3400}} [dict get $result costs]
}

# the signal objective over the first target of two counts that one alone, and refuses a count it can't take
case viamap/objective_signal_first_targets {
    set result [viamap_test::pick objective_signal_first [viamap_test::right_cheaper] {{signal 1}} 2]
    expect {[lindex [viamap_test::sides $result] 0] eq "right"} [viamap_test::sides $result]
    expect {[dict get $result costs] eq {1700}} [dict get $result costs]
    foreach count {0 3 x} {
        expect_error "*signal objective counts '$count' targets of 2*" {
            viamap_test::pick objective_signal_count_$count [viamap_test::right_cheaper] [list [list signal $count]] 2
        }
    }
}

case viamap/objective_options_left_off {
    set result [viamap_test::pick objective_options_left_off [viamap_test::left_cheaper] {{options left}}]
    expect {[viamap_test::sides $result] eq {right}} [viamap_test::sides $result]
    expect {[dict get $result options left] == 0} [dict get $result options]
    expect {[dict get $result costs] eq {0}} [dict get $result costs]
}

case viamap/objective_options_right_off {
    set result [viamap_test::pick objective_options_right_off [viamap_test::right_cheaper] {{options right}}]
    expect {[viamap_test::sides $result] eq {left}} [viamap_test::sides $result]
    expect {[dict get $result options right] == 0} [dict get $result options]
    expect {[dict get $result costs] eq {0}} [dict get $result costs]
}

# both sides place six contacts, so the signal area decides
case viamap/objective_contacts_then_signal {
    set result [viamap_test::pick objective_contacts_then_signal [viamap_test::left_cheaper] {contacts signal}]
    expect {[viamap_test::sides $result] eq {left}} [viamap_test::sides $result]
    expect {[dict get $result costs] eq {6 1700}} [dict get $result costs]
    expect {[dict get [lindex [dict get $result targets] 0] contacts] eq {gate_pad n1_line n2_rail p1_line p2_rail pad_line}} [dict get [lindex [dict get $result targets] 0] contacts]

    set result [viamap_test::pick objective_contacts_then_signal [viamap_test::right_cheaper] {contacts signal}]
    expect {[viamap_test::sides $result] eq {right}} [viamap_test::sides $result]
    expect {[dict get $result costs] eq {6 1700}} [dict get $result costs]
    expect {[dict get [lindex [dict get $result targets] 0] contacts] eq {gate_pad n1_rail n2_line p1_rail p2_line pad_line}} [dict get [lindex [dict get $result targets] 0] contacts]
}

# the options objective and the signal area disagree, and the first objective decides
case viamap/objective_order_first_decides {
    set result [viamap_test::pick objective_order_options_first [viamap_test::left_cheaper] {{options left} signal}]
    expect {[viamap_test::sides $result] eq {right}} [viamap_test::sides $result]
    expect {[dict get $result costs] eq {0 1900}} [dict get $result costs]

    set result [viamap_test::pick objective_order_signal_first [viamap_test::left_cheaper] {signal {options left}}]
    expect {[viamap_test::sides $result] eq {left}} [viamap_test::sides $result]
    expect {[dict get $result costs] eq {1700 1}} [dict get $result costs]
}

# either side needs one of left and right, so the first objective ties at 1 and the signal area decides
case viamap/objective_order_tie_second_decides {
    set result [viamap_test::pick objective_order_tie_left [viamap_test::left_cheaper] {{options left right} signal}]
    expect {[viamap_test::sides $result] eq {left}} [viamap_test::sides $result]
    expect {[dict get $result costs] eq {1 1700}} [dict get $result costs]

    set result [viamap_test::pick objective_order_tie_right [viamap_test::right_cheaper] {{options left right} signal}]
    expect {[viamap_test::sides $result] eq {right}} [viamap_test::sides $result]
    expect {[dict get $result costs] eq {1 1700}} [dict get $result costs]
}

case viamap/objective_unknown {
    foreach objectives {wires {signal wires}} {
        expect_error "viamap: unknown objective 'wires'" {
            viamap_test::pick objective_unknown [viamap_test::left_cheaper] $objectives
        }
    }
}

case viamap/objective_unknown_option {
    foreach objectives {{{options middle}} {contacts {options left middle}}} {
        expect_error "viamap: the objective names the unknown option middle" {
            viamap_test::pick objective_unknown_option [viamap_test::left_cheaper] $objectives
        }
    }
}

case viamap/objective_not_minimized {
    set base [viamap_test::sided [viamap_test::left_cheaper]]
    set result [viamap::solve $base [list [viamap_test::inverter]] [scratch viamap objective_not_minimized] 0 {signal {options left}}]
    expect {[dict get $result status] eq "sat"} [dict get $result status]
    expect {[dict get $result costs] eq {}} [dict get $result costs]
}

# contacts too close to place together

# two contacts on the one-pair base in place of its own
proc viamap_test::pair_conflicts {first second} {
    set base [viamap_test::one_pair]
    dict set base contacts [dict create \
        first [dict create layer [lindex $first 0] joins {P1 L1} rect [lindex $first 1]] \
        second [dict create layer [lindex $second 0] joins {P1 L1} rect [lindex $second 1]]]
    return [viamap::conflicts $base]
}

# a 0.17 um square at the origin and another that many um right, left, above or below it
proc viamap_test::apart {layer gap} {
    set far [format %.3f [expr {0.17 + $gap}]]
    set near [format %.3f [expr {-$gap}]]
    set square [list $layer {0.000 0.000 0.170 0.170}]
    set others [list \
        [list $layer [list $far 0.000 [format %.3f [expr {$far + 0.17}]] 0.170]] \
        [list $layer [list [format %.3f [expr {$near - 0.17}]] 0.000 $near 0.170]] \
        [list $layer [list 0.000 $far 0.170 [format %.3f [expr {$far + 0.17}]]]] \
        [list $layer [list 0.000 [format %.3f [expr {$near - 0.17}]] 0.170 $near]]]
    return [list $square $others]
}

# gate_pad and pad_line share one square, as a licon and an mcon
case viamap/conflicts_one_pair_none {
    expect {[viamap::conflicts [viamap_test::one_pair]] eq {}} [viamap::conflicts [viamap_test::one_pair]]
}

case viamap/conflicts_mcon_space {
    foreach {gap expected} {0.19 {} 0.185 {{first second}}} {
        lassign [viamap_test::apart mcon $gap] first others
        foreach second $others {
            set found [viamap_test::pair_conflicts $first $second]
            expect {$found eq $expected} "$gap um: $second gives '$found'"
        }
    }
}

case viamap/conflicts_licon_space {
    foreach {gap expected} {0.17 {} 0.165 {{first second}}} {
        lassign [viamap_test::apart licon $gap] first others
        foreach second $others {
            set found [viamap_test::pair_conflicts $first $second]
            expect {$found eq $expected} "$gap um: $second gives '$found'"
        }
    }
}

case viamap/conflicts_layers_apart {
    set found [viamap_test::pair_conflicts {mcon {0.000 0.000 0.170 0.170}} {licon {0.270 0.000 0.440 0.170}}]
    expect {$found eq {}} $found
    set found [viamap_test::pair_conflicts {licon {0.000 0.000 0.170 0.170}} {mcon {0.270 0.000 0.440 0.170}}]
    expect {$found eq {}} $found
}

# Diagonal gaps are Euclidean. For mcons, 0.13 um each way is 0.184 um and conflicts although its sum is 0.26,
# and 0.14 each way is 0.198 um and does not although each side is below 0.19. For licons, 0.12 um each way is
# 0.1697 um and 0.121 is 0.1711.
case viamap/conflicts_diagonal {
    foreach {layer offset expected} {
        mcon 0.300 {{first second}}
        mcon 0.310 {}
        licon 0.290 {{first second}}
        licon 0.291 {}
    } {
        set found [viamap_test::pair_conflicts [list $layer {0.000 0.000 0.170 0.170}] [list $layer [list $offset $offset [format %.3f [expr {$offset + 0.17}]] [format %.3f [expr {$offset + 0.17}]]]]]
        expect {$found eq $expected} "$layer at $offset: '$found'"
    }
}

# pin points: a via1's met1 is 0.26 by 0.32 um either way round, and keeps 0.14 um from other conductors

proc viamap_test::pin_base {branch_top side} {
    set conductors [dict create \
        L {layer met1 kind line pin 1 rects {{0.085 0.435 0.375 1.025}}} \
        B [dict create layer met1 kind rail net VGND rects [list [list 0.085 0.0 0.375 $branch_top]]]]
    if {$side ne ""} {
        dict set conductors S [dict create layer met1 kind line pin 1 rects [list [list $side 0.435 [expr {$side + 0.29}] 1.945]]]
    }
    return [dict create conductors $conductors links {}]
}

case viamap/pin_point_branch_limit {
    expect {[viamap::pin_point [viamap_test::pin_base 0.24 ""] L] eq {0.230 0.510}}
    expect {[viamap::pin_point [viamap_test::pin_base 0.245 ""] L] eq {0.230 0.850}}
}

# the branch leaves room for the wide via only, the side line for the tall one only, and both together for neither
case viamap/pin_point_either_way_round {
    expect {[viamap::pin_point [viamap_test::pin_base 0.20 0.52] L] eq {0.230 0.510}}
    expect {[viamap::pin_point [viamap_test::pin_base 0.24 0.53] L] eq {0.230 0.510}}
    expect {[viamap::pin_point [viamap_test::pin_base 0.24 0.52] L] eq {0.230 0.850}}
}

case viamap/pin_point_own_link_is_no_neighbour {
    set base [viamap_test::pin_base 0.245 ""]
    dict set base conductors U {layer met1 kind line pin 1 rects {{0.085 1.215 0.375 1.945}}}
    dict set base links whole {joins {L U} rects {{0.085 1.025 0.375 1.215}}}
    expect {[viamap::pin_point $base L] eq {0.230 0.850}}
    dict set base links whole joins {U B}
    expect_error "*no track point inside L*" { viamap::pin_point $base L }
}

case viamap/pin_point_none {
    set base [viamap_test::pin_base 0.24 ""]
    dict set base conductors L rects {{0.085 0.435 0.375 0.535}}
    expect_error "*no track point inside L*" { viamap::pin_point $base L }
    expect_error "*M*not known*" { viamap::pin_point $base M }
}

# Each port takes a met2 track of its own. With pins on the lines over two columns only, NAND2's three ports
# can't have three tracks; a third line gives it one, and the answer names three tracks.
proc viamap_test::pins_on {base columns} {
    dict for {name conductor} [dict get $base conductors] {
        if {[dict get $conductor kind] eq "line"} {
            dict set base conductors $name pin [expr {[regexp {^L(\d+)} $name -> k] && $k in $columns}]
        }
    }
    return $base
}

# every pin conductor that carries a port counts, because the LEF pin is all of the net's metal
proc viamap_test::one_port_a_track {base result ports} {
    set nets [dict get [lindex [dict get $result targets] 0] nets]
    set holder [dict create]
    dict for {name net} $nets {
        set conductor [dict get $base conductors $name]
        if {$net ni $ports || ![dict exists $conductor pin] || ![dict get $conductor pin]} {
            continue
        }
        foreach track [viamap::tracks [lindex [dict get $conductor rects] 0]] {
            if {[dict exists $holder $track] && [dict get $holder $track] ne $net} {
                error "[dict get $holder $track] and $net both reach the track at x = $track"
            }
            dict set holder $track $net
        }
    }
}

case viamap/pins_on_own_tracks {
    set base [viamap_test::chosen_base]
    set nand2 [viamap::read_netlist [file join cells zr_nand2_1.spice]]
    set result [viamap::solve [viamap_test::pins_on $base {3 5}] [list $nand2] [scratch viamap pins_two_lines] 0]
    expect {[dict get $result status] eq "unsat"} "pins on two lines: [dict get $result status]"
    set result [viamap::solve [viamap_test::pins_on $base {3 4 5}] [list $nand2] [scratch viamap pins_three_lines] 0]
    expect {[dict get $result status] eq "sat"} "pins on three lines: [dict get $result status]"
    set tracks [dict get [lindex [dict get $result targets] 0] tracks]
    expect {[lsort [dict keys $tracks]] eq {A B Y}} $tracks
    expect {[llength [lsort -unique [dict values $tracks]]] == 3} $tracks
    viamap_test::one_port_a_track [viamap_test::pins_on $base {3 4 5}] $result {A B Y}
}

# the five configurations of the frozen base, each port on a track that no other port of its cell reaches
case viamap/frozen_ports_own_tracks {
    set base [viamap::read_description [file join fabric zr_base.tcl]]
    dict for {cell configuration} [dict get $base configurations] {
        set result [dict create targets [list [dict create nets [dict get $configuration nets]]]]
        viamap_test::one_port_a_track $base $result [concat [dict get $configuration inputs] [dict get $configuration outputs]]
    }
}

case viamap/tracks_inside_limit {
    expect {[viamap::tracks {0.200 0 0.260 1}] eq {0.230}}
    expect {[viamap::tracks {0.205 0 0.260 1}] eq {}}
    expect {[viamap::tracks {0.200 0 0.255 1}] eq {}}
    expect {[viamap::tracks {0.200 0 0.720 1}] eq {0.230 0.690}}
}
