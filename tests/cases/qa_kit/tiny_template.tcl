# Row template of the tiny test library that tests/cases/qa_kit/tiny_cells.tcl draws, in the form of tech/zr_template.tcl
source [file join [file dirname [info script]] .. .. .. qa tap_rule.tcl]

namespace eval tiny {
    # library and kit
    variable library tiny
    variable kit sky130A
    variable grid 0.005

    # site and row
    variable site tiny_site
    variable site_width 0.46
    variable row_height 2.38
    variable boundary_layer 235/4

    # the router's layers, bottom first
    variable routing_tracks {met1 {horizontal 0.34 0.17} met2 {vertical 0.46 0.23}}

    # rails, centred on y = 0 (VGND) and y = row_height (VPWR)
    variable rail_width 0.48

    # supply nets: the rails {bottom top} and the wells {p-well n-well}
    variable rail_layer met1
    variable rails {VGND VPWR}
    variable wells {VNB VPB}

    # n-well {bottom top} in every cell
    variable nwell {1.19 2.38}

    # the cells that the QA kit places between others
    variable tap_cell tiny_tap_1
    variable fill_cells {tiny_fill_1 tiny_fill_2}

    # the tap rule from the kit's Magic tech file
    variable tap_reach_um [qa::read_tap_rule [qa::tech_path $kit]]
    variable tap_pitch_sites [qa::tap_pitch $tap_reach_um $site_width]
}
