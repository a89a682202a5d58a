# QA kit: pin access
source qa/kit.tcl
source qa/lef.tcl
source qa/pins.tcl

namespace eval pins_test {
    variable template [qa::read_template tech/zr_template.tcl]
    variable technology [file join $::env(FLOW_HOME) platforms sky130hd lef sky130_fd_sc_hd.tlef]
    variable site lef/zr_site.lef
    variable pads tests/cases/qa_pins/pads.lef
}

# the inputs that qa::inputs would give for the cells of some LEF files, each cell taken as a row cell
proc pins_test::inputs {lefs {template ""}} {
    variable technology
    variable site
    if {$template eq ""} {
        set template $pins_test::template
    }
    set macros [dict create]
    set row_cells [dict create]
    foreach path $lefs {
        dict for {name macro} [dict get [qa::lef::read $path] macros] {
            dict set macros $name $macro
            set width [qa::nm [lindex [dict get $macro size] 0]]
            dict set row_cells $name [expr {$width / [qa::tnm $template site_width]}]
        }
    }
    return [dict create template $template macros $macros row_cells $row_cells \
        lef_files [pins_test::lef_files [list $technology $site {*}$lefs]] jobs 1]
}

# the LEF files as qa::inputs gives them to the check
proc pins_test::lef_files {paths} {
    return [lmap path $paths {qa::pins::lef_file $path [qa::lef::read $path]}]
}

# findings of the pads library, by cell
proc pins_test::pad_findings {} {
    variable pads
    set inputs [pins_test::inputs [list $pads]]
    set findings [qa::pins::check $inputs [scratch qa_pins pads]]
    set by_cell [dict create]
    foreach finding $findings {
        dict lappend by_cell [lindex $finding 0] [lindex $finding 1]
    }
    return $by_cell
}

# one placed cell with pin A, and OpenROAD's points for it given in the cell's N frame
proc pins_test::judge {points {orientation N} {order {}}} {
    variable template
    set macros [dict get [pins_test::inputs [list $pins_test::pads]] macros]
    set y [expr {$orientation eq "N" ? 0 : 2380}]
    set placed [list [list u qa_pad_on $orientation 460 $y]]
    set found [lmap point $points {
        lassign $point layer x y_cell
        set y_abs [expr {$orientation eq "N" ? $y_cell : 2380 + (2380 - $y_cell)}]
        list $layer [expr {460 + $x}] $y_abs
    }]
    return [qa::pins::findings $template $macros $placed [dict create u [dict create A $found]] $order]
}

# OpenROAD on pads: on a crossing, with a crossing on its edge, one grid step past it, and half a track off
case qa_pins/pads_on_edge_and_one_step_off {
    set found [pins_test::pad_findings]
    expect {![dict exists $found qa_pad_on]} $found
    expect {![dict exists $found qa_pad_edge]} $found
    expect {[llength [dict get $found qa_pad_step]] == 2} $found
    expect {[string match "pin A on li1 has no access point on a track crossing in N: *" [lindex [dict get $found qa_pad_step] 0]]}
    expect {[string match "* in FS: *" [lindex [dict get $found qa_pad_step] 1]]}
    expect {[llength [dict get $found qa_pad_half]] == 2} $found
    foreach text [dict get $found qa_pad_half] orientation {N FS} {
        expect {[string match "* in $orientation: OpenROAD's is at (1.380 1.020) in the cell, 0.230 um from a vertical track and 0.170 um from a horizontal one" $text]} $text
    }
}

# The second way to one access point: zr_nand2_1's A is a met1 line from x = 2.960 to 3.250 um and y = 0.435 to
# 1.945 um, with li1 below it. The signal layers begin at met1, so the point lies on the line. The vertical tracks lie at 0.23 + 0.46 i um, so the only one inside the line is i = 6 at 2.990 um, and
# the horizontal tracks at 0.17 + 0.34 j um, so j = 1 to 5 (0.510 to 1.870 um) lie inside. The cell stands at a
# whole number of sites, so these hold in the placed cell's frame too.
case qa_pins/access_point_of_nand2_a_from_the_tracks {
    set inputs [pins_test::inputs lef/zr_nand2_1.lef]
    set access [qa::pins::access $inputs [scratch qa_pins from_tracks]]
    foreach instance [dict get $access placed] {
        lassign $instance name cell orientation origin_x origin_y
        set points [dict get $access points $name A]
        expect {[llength $points] >= 1} $points
        foreach point $points {
            lassign $point layer x y
            set y_cell [expr {$orientation eq "N" ? $y - $origin_y : 2380 - ($y - $origin_y)}]
            expect {$layer eq "met1"} $point
            expect {$x - $origin_x == 2990} "$orientation $point"
            expect {$y_cell in {510 850 1190 1530 1870}} "$orientation $point"
        }
    }
}

# the crossing and one grid step (5 nm) off it, in x and in y, and in FS
case qa_pins/one_step_off {
    expect {[pins_test::judge {{li1 1150 850}}] eq {}}
    expect {[pins_test::judge {{li1 1150 850}} FS] eq {}}
    set found [pins_test::judge {{li1 1155 850}}]
    expect {[llength $found] == 1} $found
    expect {[lindex $found 0 0] eq "qa_pad_on"}
    expect {[string match "pin A on li1 *at (1.155 0.850) in the cell, 0.005 um from a vertical track and 0.000 um from a horizontal one" [lindex $found 0 1]]} $found
    set found [pins_test::judge {{li1 1150 845}} FS]
    expect {[string match "* in FS: *at (1.150 0.845) in the cell, 0.000 um from a vertical track and 0.005 um from a horizontal one" [lindex $found 0 1]]} $found
}

# a pin with two points: one on a crossing is enough, in either order, and of two off it the nearer is named
case qa_pins/nearest_point_both_orders {
    expect {[pins_test::judge {{li1 1150 850} {li1 1240 850}}] eq {}}
    expect {[pins_test::judge {{li1 1240 850} {li1 1150 850}}] eq {}}
    foreach points {{{li1 1155 850} {met1 1160 850}} {{met1 1160 850} {li1 1155 850}}} {
        set found [pins_test::judge $points]
        expect {[string match "pin A on li1 *0.005 um from a vertical track*" [lindex $found 0 1]]} $found
    }
}

case qa_pins/no_point {
    set found [pins_test::judge {}]
    expect {[lindex $found 0 1] eq "pin A on li1 has no access point in N"} $found
}

# tracks of each direction on a layer: its own, else the nearest layer's, below first
case qa_pins/grid_of_each_layer {
    set tracks {li1 {vertical 0.46 0.23} met1 {horizontal 0.34 0.17} met2 {vertical 0.46 0.23} met3 {horizontal 0.68 0.34}}
    expect {[qa::pins::grid $tracks met1 horizontal] eq {340 170}}
    expect {[qa::pins::grid $tracks met1 vertical] eq {460 230}}
    expect {[qa::pins::grid $tracks met2 horizontal] eq {340 170}}
    expect {[qa::pins::grid $tracks met3 vertical] eq {460 230}}
    expect {[qa::pins::grid {met1 {horizontal 0.34 0.17} met2 {vertical 0.46 0.23} met3 {horizontal 0.68 0.34} met4 {vertical 0.92 0.46}} met4 horizontal] eq {680 340}}
    expect_error "the template's routing_tracks have no vertical layer" {
        qa::pins::grid {met1 {horizontal 0.34 0.17}} met1 vertical
    }
}

case qa_pins/distance_to_a_track {
    expect {[qa::pins::off 230 460 230] == 0}
    expect {[qa::pins::off 235 460 230] == 5}
    expect {[qa::pins::off 225 460 230] == 5}
    expect {[qa::pins::off 460 460 230] == 230}
}

# the order of the LEF files, and a technology LEF that is missing or lacks a routing layer
case qa_pins/lef_order {
    set files [pins_test::lef_files [list $pins_test::pads lef/zr_site.lef $pins_test::technology]]
    set order [qa::pins::lef_order $files {met1 met2}]
    expect {[lmap path $order {file tail $path}] eq {sky130_fd_sc_hd.tlef zr_site.lef pads.lef}} $order
    expect {[lindex $files 2 1] eq {li1 met1 met2 met3 met4 met5}} [lindex $files 2]
    expect_error "no LEF file defines a routing layer*give the technology LEF with --lef" {
        qa::pins::lef_order [lrange $files 0 1] {met1 met2}
    }
    expect_error "the template's routing layer met9 is not a routing layer of the technology LEF (sky130_fd_sc_hd.tlef)" {
        qa::pins::lef_order $files {met1 met9}
    }
}

# OpenROAD's lines: a garbled one, none for an instance, or no last line
case qa_pins/garbled_output {
    set placed {{n0 qa_pad_on N 460 0}}
    expect {[qa::pins::read_points "QA AP n0 A li1 1610 850\nQA OPENROAD DONE" $placed] eq {n0 {A {{li1 1610 850}}}}}
    expect {[qa::pins::read_points "QA NONE n0 A\nQA OPENROAD DONE" $placed] eq {n0 {A {}}}}
    expect_error "OpenROAD's pin access printed a line the kit can't read: QA AP n0 A li1 16.10 850" {
        qa::pins::read_points "QA AP n0 A li1 16.10 850\nQA OPENROAD DONE" $placed
    }
    expect_error "OpenROAD's pin access did not finish" {
        qa::pins::read_points "QA AP n0 A li1 1610 850" $placed
    }
    expect_error "OpenROAD's pin access gave no pin of the instance n0" {
        qa::pins::read_points "QA OPENROAD DONE" $placed
    }
}

# a pin that OpenROAD gave nothing for, and OpenROAD missing from PATH
case qa_pins/missing_pin_and_tool {
    set macros [dict get [pins_test::inputs [list $pins_test::pads]] macros]
    expect_error "OpenROAD's pin access gave nothing for pin A of n0 (qa_pad_on)" {
        qa::pins::findings $pins_test::template $macros {{n0 qa_pad_on N 460 0}} {n0 {B {}}}
    }
    set saved $::env(PATH)
    set ::env(PATH) [file normalize [scratch qa_pins no_tool]]
    auto_reset
    set failed [catch {qa::pins::access [pins_test::inputs [list $pins_test::pads]] [scratch qa_pins no_tool_run]} message]
    set ::env(PATH) $saved
    auto_reset
    expect {$failed && $message eq "the tool openroad is not on PATH"} $message
}

# the template's tracks: a direction missing, a value off the grid
case qa_pins/template_tracks {
    expect_error "*a list of layers, each with {horizontal|vertical pitch offset}, and one of each direction" {
        qa::template_tracks {met1 {horizontal 0.34 0.17}}
    }
    expect_error "*(met1 is 'sideways 0.34 0.17')" {
        qa::template_tracks {met1 {sideways 0.34 0.17} met2 {vertical 0.46 0.23}}
    }
    expect_error "*(met2 is 'vertical 0.46')" {
        qa::template_tracks {met1 {horizontal 0.34 0.17} met2 {vertical 0.46}}
    }
    expect {[qa::template_tracks {met1 {horizontal 0.34 0.17} met2 {vertical 0.46 0.23}}] eq ""}
}

# an OpenROAD script that ends without its last line, and one that fails
case qa_pins/openroad_did_not_finish {
    expect_error "OpenROAD did not finish no_done.tcl (log in *no_done.log):*a script that stops early" {
        qa::openroad [scratch qa_pins no_done] [file normalize tests/cases/qa_pins/no_done.tcl] {}
    }
    expect_error "OpenROAD did not finish nowhere.tcl*" {
        qa::openroad [scratch qa_pins nowhere] [file normalize tests/cases/qa_pins/nowhere.tcl] {}
    }
}

# a point above the template's routing layers is a finding wherever it lies; one below is judged by its place
case qa_pins/point_above_the_routing_layers {
    set order {li1 met1 met2 met3 met4 met5}
    set found [pins_test::judge {{met3 1150 850}} N $order]
    expect {[lindex $found 0 1] eq "pin A on li1 has no access point on the template's routing layers in N: OpenROAD's is on met3, above met2"} $found
    expect {[pins_test::judge {{li1 1150 850}} N $order] eq {}}
    expect {[pins_test::judge {{met2 1150 850}} N $order] eq {}}
}

# a site or a row out of step with the tracks, just past a whole number of pitches
case qa_pins/one_phase {
    expect {[qa::pins::one_phase $pins_test::template] eq ""}
    set template [dict replace $pins_test::template site_width 0.465]
    expect_error "the template's site_width of 0.465 um is not a whole number of its vertical track pitch, 0.460 um*" {
        qa::pins::one_phase $template
    }
    set template [dict replace $pins_test::template row_height 2.385]
    expect_error "the template's row_height of 2.385 um is not a whole number of its horizontal track pitch, 0.340 um*" {
        qa::pins::one_phase $template
    }
}

# the template's tracks and outline layer as read_template reads them: a value off the grid, a pitch of 0, an
# offset below 0, and a layer with no datatype
proc pins_test::template_with {name from to} {
    set text [qa::slurp tests/cases/qa_kit/tiny_template.tcl]
    foreach {old new} [list {source [file join [file dirname [info script]] .. .. .. qa tap_rule.tcl]} \
                           [list source [file normalize qa/tap_rule.tcl]] $from $to] {
        if {[string first $old $text] < 0} {
            error "the edit '$old' found nothing in the tiny template"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join [scratch qa_pins template_$name] template.tcl]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

case qa_pins/template_values {
    set tracks {variable routing_tracks {met1 {horizontal 0.34 0.17} met2 {vertical 0.46 0.23}}}
    expect_error "*gives the met1 tracks as 'horizontal 0.342 0.17', which is off its own grid" {
        qa::read_template [pins_test::template_with off_grid $tracks {variable routing_tracks {met1 {horizontal 0.342 0.17} met2 {vertical 0.46 0.23}}}]
    }
    expect_error "*gives 'routing_tracks' as *(met1 is 'horizontal 0 0.17')" {
        qa::read_template [pins_test::template_with zero_pitch $tracks {variable routing_tracks {met1 {horizontal 0 0.17} met2 {vertical 0.46 0.23}}}]
    }
    expect_error "*gives 'routing_tracks' as *(met2 is 'vertical 0.46 -0.23')" {
        qa::read_template [pins_test::template_with negative_offset $tracks {variable routing_tracks {met1 {horizontal 0.34 0.17} met2 {vertical 0.46 -0.23}}}]
    }
    expect_error "*gives 'boundary_layer' as '235', which is not a GDS layer and datatype as N/M" {
        qa::read_template [pins_test::template_with layer {variable boundary_layer 235/4} {variable boundary_layer 235}]
    }
    expect {[dict get [qa::read_template [pins_test::template_with good $tracks $tracks]] boundary_layer] eq "235/4"}
}
