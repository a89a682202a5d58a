# QA kit: LEF against GDS on the one-cell library of tests/cases/qa_lefgds
source qa/kit.tcl
source qa/lefgds.tcl

namespace eval lg_test {
    variable cases tests/cases/qa_lefgds
    variable gds_folder [file join build tests qa_lefgds gds]
    variable generated 0
}

# the GDS of a variant that make_gds.py writes, all variants written once per run
proc lg_test::gds {variant} {
    variable cases
    variable gds_folder
    variable generated
    if {!$generated} {
        file delete -force $gds_folder
        exec $::env(PYTHON_EXE) [file join $cases make_gds.py] $gds_folder
        set generated 1
    }
    return [file join $gds_folder $variant.gds]
}

# a copy of a case file with edits, each an exact text that must occur once and its replacement
proc lg_test::edited {folder name edits} {
    variable cases
    set text [qa::slurp [file join $cases $name]]
    foreach {from to} $edits {
        set count [expr {([string length $text] - [string length [string map [list $from ""] $text]]) / [string length $from]}]
        if {$count != 1} {
            error "the edit '$from' is found $count times in $name, where once is needed"
        }
        set text [string map [list $from $to] $text]
    }
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# the inputs of one case: the cell LEF and the technology LEF with edits, a GDS variant, template values
proc lg_test::inputs {folder {lef_edits {}} {variant base} {values {}} {tech_edits {}}} {
    variable cases
    set lef [lg_test::edited $folder cell.lef $lef_edits]
    set tech [lg_test::edited $folder tech.lef $tech_edits]
    set template [qa::read_template [file join $cases template.tcl]]
    foreach {key value} $values {
        dict set template $key $value
    }
    return [dict create template $template macros [dict get [qa::lef::read $lef] macros] \
        gds [list [lg_test::gds $variant]] lef [list $tech $lef]]
}

# the findings of the check on one case, with the notes it made in lg_test::notes
proc lg_test::check {name args} {
    variable notes
    set folder [scratch qa_lefgds $name]
    set inputs [lg_test::inputs $folder {*}$args]
    set ::qa::notes {}
    set findings [qa::lefgds::check $inputs [file join $folder run]]
    set notes $::qa::notes
    return $findings
}

# the check's error on one case's inputs
proc lg_test::error_of {name pattern args} {
    set folder [scratch qa_lefgds $name]
    set inputs [lg_test::inputs $folder {*}$args]
    return [expect_error $pattern {qa::lefgds::check $inputs [file join $folder run]}]
}

# exactly one finding, on lg_cell, whose text matches
proc lg_test::one {findings pattern} {
    expect {[llength $findings] == 1} "[llength $findings] findings: $findings"
    lassign [lindex $findings 0] where what
    expect {$where eq "lg_cell"} "place '$where'"
    expect {[string match $pattern $what]} "text '$what'"
}

# the lines that lef_gds.py printed for a case
proc lg_test::printed {name} {
    return [split [qa::slurp [file join build tests qa_lefgds $name run lef_gds.out]] \n]
}

# runs body with environment variables set (or unset, for a value of "") and puts them back
proc lg_test::with_env {settings body} {
    global env
    set saved [dict create]
    foreach {key value} $settings {
        if {[info exists env($key)]} {
            dict set saved $key $env($key)
        }
        if {$value eq ""} {
            unset -nocomplain env($key)
        } else {
            set env($key) $value
        }
    }
    set failed [catch {uplevel 1 $body} result options]
    foreach {key value} $settings {
        if {[dict exists $saved $key]} {
            set env($key) [dict get $saved $key]
        } else {
            unset -nocomplain env($key)
        }
    }
    return -options $options $result
}

# a stand-in for PYTHON_EXE that prints text and exits with code; a test tool, never run by the kit itself
proc lg_test::fake_python {name text code} {
    set folder [file normalize [file join build tests qa_lefgds fake]]
    file mkdir $folder
    set path [file join $folder $name.sh]
    set handle [open $path w]
    puts $handle "#!/bin/sh\n# stand-in for PYTHON_EXE in tests/test_qa_lefgds.tcl: prints fixed lines\ncat <<'END'\n$text\nEND\nexit $code"
    close $handle
    file attributes $path -permissions 0755
    return $path
}

# matching cells

case qa_lefgds/clean {
    set findings [lg_test::check clean]
    expect {$findings eq ""} "findings: $findings"
    expect {[llength $lg_test::notes] == 1} "notes: $lg_test::notes"
    expect {[lindex $lg_test::notes 0 1] eq "lg: 1 pin layer was not compared with the GDS, because the layer is no\
        conductor of the check: nwell in 1 pin"} "note: [lindex $lg_test::notes 0 1]"
    set printed [lg_test::printed clean]
    foreach line {
        {BOUNDARY lg_cell 0 0 1380 2380} {PIN lg_cell A li1 0 0 - - - -} {PIN lg_cell A met1 0 0 - - - -}
        {PIN lg_cell Y li1 0 0 - - - -} {PIN lg_cell VGND met1 0 0 - - - -} {OBS lg_cell li1 0 0 - - - -}
        {OBS lg_cell met1 0 0 - - - -} {OBS lg_cell met5 0 0 - - - -} {NETS lg_cell VPB 0}
    } {
        expect {$line in $printed} "'$line' not printed"
    }
}

case qa_lefgds/pin_cut_in_lef {
    set findings [lg_test::check pin_cut_in_lef {
        {        RECT 0.460 0.600 0.750 1.400 ;} "        RECT 0.460 0.600 0.750 1.000 ;\n        RECT 0.460 1.000 0.750 1.400 ;"
        {        RECT 1.000 0.300 1.170 1.900 ;
        RECT 1.170 1.700 1.300 1.900 ;} "        RECT 1.000 0.300 1.170 1.700 ;\n        RECT 1.000 1.700 1.300 1.900 ;"
    }]
    expect {$findings eq ""} "findings: $findings"
}

case qa_lefgds/pin_cut_in_gds {
    set findings [lg_test::check pin_cut_in_gds {} pin_cut]
    expect {$findings eq ""} "findings: $findings"
}

case qa_lefgds/pin_as_path {
    set findings [lg_test::check pin_as_path {
        {        RECT 1.000 0.300 1.170 1.900 ;} "      WIDTH 0.170 ;\n        PATH 1.085 0.385 1.085 1.815 ;"
    }]
    expect {$findings eq ""} "findings: $findings"
}

case qa_lefgds/pin_via_expanded {
    set findings [lg_test::check pin_via_expanded {
        {        RECT 0.460 0.600 0.750 1.400 ;} "        RECT 0.460 0.600 0.750 1.400 ;\n      VIA 0.605 0.985 lg_mcon ;"
    }]
    expect {$findings eq ""} "findings: $findings"
    expect {"PIN lg_cell A mcon 0 0 - - - -" in [lg_test::printed pin_via_expanded]} "no mcon comparison printed"
}

case qa_lefgds/pin_via_one_step_off {
    set findings [lg_test::check pin_via_one_step_off {
        {        RECT 0.460 0.600 0.750 1.400 ;} "        RECT 0.460 0.600 0.750 1.400 ;\n      VIA 0.605 0.990 lg_mcon ;"
    }]
    lg_test::one $findings "PIN A on mcon differs from its net's GDS metal by 0.0017 um2, within (0.520 0.900 0.690 1.075):\
        0.00085 um2 in LEF only, 0.00085 in GDS only"
}

case qa_lefgds/gate_splits_diffusion {
    set findings [lg_test::check gate_splits_diffusion {
        {        RECT 0.200 0.700 0.370 1.600 ;} "        RECT 0.200 0.700 0.370 1.600 ;\n        RECT 0.770 0.380 0.850 0.570 ;"
    } gate]
    expect {$findings eq ""} "findings: $findings"
}

# poly from A's pad to the unlabelled li1 beside it joins the two, unless the kit's short marker (poly.short)
# makes that poly a device
case qa_lefgds/poly_short_is_no_wire {
    set findings [lg_test::check poly_joined {} poly_joined]
    expect {[llength [lsearch -all -glob $findings {lg_cell {PIN A on li1 differs*}}]] == 1} "findings: $findings"
    set findings [lg_test::check poly_short {} poly_short]
    expect {$findings eq ""} "findings: $findings"
}

# size

case qa_lefgds/size_lef_wider {
    lg_test::one [lg_test::check size_lef_wider {{SIZE 1.380 BY} {SIZE 1.385 BY}}] \
        "SIZE 1.385 BY 2.380 at ORIGIN 0.000 0.000 gives the box (0.000 0.000 1.385 2.380), but the GDS boundary on\
        235/4 is (0.000 0.000 1.380 2.380): the right edge lies 0.005 um outside it"
}

case qa_lefgds/size_lef_taller {
    lg_test::one [lg_test::check size_lef_taller {{BY 2.380 ;} {BY 2.385 ;}}] "*(0.000 0.000 1.380 2.380): the top edge lies 0.005 um outside it"
}

case qa_lefgds/size_gds_wider {
    lg_test::one [lg_test::check size_gds_wider {} boundary_wide] \
        "*gives the box (0.000 0.000 1.380 2.380), but the GDS boundary on 235/4 is (0.000 0.000 1.385 2.380): the right edge lies 0.005 um inside it"
}

case qa_lefgds/size_gds_taller {
    lg_test::one [lg_test::check size_gds_taller {} boundary_tall] "*(0.000 0.000 1.380 2.385): the top edge lies 0.005 um inside it"
}

case qa_lefgds/size_origin_moved {
    lg_test::one [lg_test::check size_origin_moved {{ORIGIN 0.000 0.000} {ORIGIN 0.005 0.000}}] \
        "*gives the box (-0.005 0.000 1.375 2.380)*: the left edge lies 0.005 um outside it and the right edge lies 0.005 um inside it"
}

# The GDS cell moved by (-0.1 -0.05) um matches a FOREIGN point of (0.1 0.05), with or without N; the same point
# with its sign turned moves the LEF's box the other way.
case qa_lefgds/foreign_point {
    foreach point {{0.100 0.050} {0.100 0.050 N}} {
        set findings [lg_test::check foreign_point [list {FOREIGN lg_cell ;} "FOREIGN lg_cell $point ;"] moved]
        expect {$findings eq ""} "FOREIGN lg_cell $point: $findings"
    }
    set findings [lg_test::check foreign_point_turned {{FOREIGN lg_cell ;} {FOREIGN lg_cell -0.100 -0.050 ;}} moved]
    expect {[lindex $findings 0] eq [list lg_cell "SIZE 1.380 BY 2.380 at ORIGIN 0.000 0.000 gives the box (0.100 0.050\
        1.480 2.430), but the GDS boundary on 235/4 is (-0.100 -0.050 1.280 2.330): the left edge lies 0.200 um inside it\
        and the bottom edge lies 0.100 um inside it and the right edge lies 0.200 um outside it and the top edge lies\
        0.100 um outside it"]} "findings: $findings"
    expect {[llength [lsearch -all -glob $findings {lg_cell {PIN * differs*}}]] == 5} "findings: $findings"
    expect {[llength [lsearch -all -glob $findings {lg_cell {OBS on * differs*}}]] == 2} "findings: $findings"
}

case qa_lefgds/foreign_turned {
    lg_test::error_of foreign_turned "the macro lg_cell places its GDS cell in the orientation FS (FOREIGN lg_cell\
        0.000 0.000 FS), and this check compares N only" {{FOREIGN lg_cell ;} {FOREIGN lg_cell 0.000 0.000 FS ;}}
}

case qa_lefgds/size_no_boundary {
    lg_test::one [lg_test::check size_no_boundary {} no_boundary] \
        "the GDS cell has no shape on the boundary layer 235/4, so SIZE can't be compared"
}

# pins

case qa_lefgds/pin_lef_larger {
    lg_test::one [lg_test::check pin_lef_larger {{RECT 0.460 0.600 0.750 1.400} {RECT 0.460 0.600 0.755 1.400}}] \
        "PIN A on met1 differs from its net's GDS metal by 0.004 um2, within (0.750 0.600 0.755 1.400): 0.004 um2 in\
        LEF only, 0 in GDS only"
}

case qa_lefgds/pin_lef_smaller {
    lg_test::one [lg_test::check pin_lef_smaller {{RECT 0.460 0.600 0.750 1.400} {RECT 0.460 0.600 0.745 1.400}}] \
        "PIN A on met1 differs from its net's GDS metal by 0.004 um2, within (0.745 0.600 0.750 1.400): 0 um2 in\
        LEF only, 0.004 in GDS only"
}

case qa_lefgds/pin_gds_larger {
    lg_test::one [lg_test::check pin_gds_larger {} pin_wide] \
        "PIN A on met1 differs from its net's GDS metal by 0.004 um2, within (0.750 0.600 0.755 1.400): 0 um2 in\
        LEF only, 0.004 in GDS only"
}

case qa_lefgds/pin_gds_smaller {
    lg_test::one [lg_test::check pin_gds_smaller {} pin_narrow] \
        "PIN A on met1 differs from its net's GDS metal by 0.004 um2, within (0.745 0.600 0.750 1.400): 0.004 um2 in\
        LEF only, 0 in GDS only"
}

case qa_lefgds/pin_net_reaches_met2 {
    lg_test::one [lg_test::check pin_net_reaches_met2 {} via_met2] \
        "PIN A on met2 differs from its net's GDS metal by 0.0625 um2, within (0.480 1.150 0.730 1.400): 0 um2 in\
        LEF only, 0.0625 in GDS only"
}

case qa_lefgds/pin_as_polygon {
    set findings [lg_test::check pin_as_polygon {
        {        RECT 1.000 0.300 1.170 1.900 ;
        RECT 1.170 1.700 1.300 1.900 ;} "        POLYGON 1.000 0.300 1.170 0.300 1.170 1.700 1.300 1.700 1.300 1.900 1.000 1.900 ;"
    }]
    expect {$findings eq ""} "findings: $findings"
}

case qa_lefgds/pin_polygon_one_step_larger {
    lg_test::one [lg_test::check pin_polygon_one_step_larger {
        {        RECT 1.000 0.300 1.170 1.900 ;
        RECT 1.170 1.700 1.300 1.900 ;} "        POLYGON 1.000 0.300 1.170 0.300 1.170 1.700 1.305 1.700 1.305 1.900 1.000 1.900 ;"
    }] "PIN Y on li1 differs from its net's GDS metal by 0.001 um2, within (1.300 1.700 1.305 1.900): 0.001 um2 in\
        LEF only, 0 in GDS only"
}

case qa_lefgds/pin_unlabelled {
    set edits [list "  OBS\n      LAYER li1 ;\n        RECT 0.200 0.700 0.370 1.600 ;\n" \
        "  PIN B\n    DIRECTION INPUT ;\n    PORT\n      LAYER li1 ;\n        RECT 0.200 0.700 0.370 1.600 ;\n    END\n  END B\n  OBS\n"]
    lg_test::one [lg_test::check pin_unlabelled $edits] "PIN B has no label in the GDS*"
}

# A pin's label is read from the top cell only: a text in a subcell (lg_texts, placed at 0.1 0) that names a pin
# joins no net and is noted. The second case's texts A and Y lie on the li1 of the OBS, another net.
case qa_lefgds/pin_labelled_in_a_subcell_only {
    lg_test::one [lg_test::check pin_labelled_in_a_subcell_only {} nested_label_only] "PIN A has no label in the GDS*"
    expect {[lindex $lg_test::notes end 1] eq "lg: 1 text in a subcell names a LEF pin of the cell and was not taken as\
        a label, because a pin's label is read from the top cell only (for example lg_cell 'A' on met1 at (0.605 1.000))"} \
        "notes: $lg_test::notes"
}

case qa_lefgds/subcell_text_on_another_net {
    set findings [lg_test::check subcell_text_on_another_net {} nested_label_elsewhere]
    expect {$findings eq ""} "findings: $findings"
    expect {[lindex $lg_test::notes end 1] eq "lg: 2 texts in subcells name a LEF pin of the cell and were not taken as\
        labels, because a pin's label is read from the top cell only (for example lg_cell 'A' on li1 at (0.285 1.000))"} \
        "notes: $lg_test::notes"
}

case qa_lefgds/pin_label_off_its_layer {
    lg_test::one [lg_test::check pin_label_off_its_layer {} off_label] \
        "PIN Y has its label on li1 at (0.850 1.100), which lies on no li1 drawing, so it joins no net"
}

case qa_lefgds/pin_labelled_on_a_well_only {
    lg_test::one [lg_test::check pin_labelled_on_a_well_only {
        {        RECT -0.190 1.190 1.570 2.570 ;} "        RECT -0.190 1.190 1.570 2.570 ;\n      LAYER li1 ;\n        RECT 0.100 2.000 0.300 2.100 ;"
    }] "PIN VPB is labelled only on layers that are no conductor of the check, so its net on li1 is unknown"
}

case qa_lefgds/label_of_no_pin {
    set findings [lg_test::check label_of_no_pin {} extra_label]
    expect {$findings eq ""} "findings: $findings"
    expect {[lindex $lg_test::notes end 1] eq "lg: 1 GDS label names no LEF pin of its cell: lg_cell 'C' on li1"} \
        "notes: $lg_test::notes"
}

# obstructions

case qa_lefgds/obs_misses_metal {
    lg_test::one [lg_test::check obs_misses_metal {"      LAYER met1 ;\n        RECT 0.100 1.500 0.390 1.900 ;\n" ""}] \
        "OBS on met1 differs from the GDS met1 outside the pins by 0.116 um2, within (0.100 1.500 0.390 1.900): 0 um2\
        in LEF only, 0.116 in GDS only"
}

case qa_lefgds/obs_covers_pin {
    lg_test::one [lg_test::check obs_covers_pin {
        {        RECT 0.200 0.700 0.370 1.600 ;} "        RECT 0.200 0.700 0.370 1.600 ;\n        RECT 1.000 0.300 1.170 1.900 ;"
    }] "OBS on li1 differs from the GDS li1 outside the pins by 0.272 um2, within (1.000 0.300 1.170 1.900): 0.272 um2\
        in LEF only, 0 in GDS only"
}

case qa_lefgds/obs_on_a_cut_layer {
    lg_test::one [lg_test::check obs_on_a_cut_layer {"      LAYER met1 ;\n        RECT 0.100" "      LAYER mcon ;\n        RECT 0.520 0.900 0.690 1.070 ;\n      LAYER met1 ;\n        RECT 0.100"}] \
        "OBS on mcon differs from the GDS mcon outside the pins by 0.0289 um2, within (0.520 0.900 0.690 1.070): 0.0289\
        um2 in LEF only, 0 in GDS only"
}

# sites

case qa_lefgds/site_not_the_template {
    lg_test::one [lg_test::check site_not_the_template {{SITE lg_site ;} {SITE lg_other ;}}] \
        "SITE lg_other is not the template's site lg_site"
}

case qa_lefgds/site_other_of_the_template {
    set findings [lg_test::check site_other_of_the_template {{SITE lg_site ;} {SITE lg_double ;}}]
    expect {$findings eq ""} "findings: $findings"
    expect {[lindex $lg_test::notes end 1] eq "lg: 1 macro on lg_double, a site that the template names as another: lg_cell"} \
        "notes: $lg_test::notes"
}

case qa_lefgds/site_missing {
    lg_test::one [lg_test::check site_missing {"  SITE lg_site ;\n" ""}] "the macro has no SITE"
}

case qa_lefgds/site_definition_taller {
    set findings [lg_test::check site_definition_taller {} base {} {{SIZE 0.460 BY 2.380} {SIZE 0.460 BY 2.385}}]
    expect {$findings eq [list [list "SITE lg_site" "is 0.460 by 2.385 um, where the template's site is 0.460 by 2.380 um"]]} \
        "findings: $findings"
}

case qa_lefgds/site_definition_wider {
    set findings [lg_test::check site_definition_wider {} base {} {{SIZE 0.460 BY 2.380} {SIZE 0.465 BY 2.380}}]
    expect {$findings eq [list [list "SITE lg_site" "is 0.465 by 2.380 um, where the template's site is 0.460 by 2.380 um"]]} \
        "findings: $findings"
}

case qa_lefgds/site_definition_narrower {
    set findings [lg_test::check site_definition_narrower {} base {} {{SIZE 0.460 BY 2.380} {SIZE 0.455 BY 2.380}}]
    expect {$findings eq [list [list "SITE lg_site" "is 0.455 by 2.380 um, where the template's site is 0.460 by 2.380 um"]]} \
        "findings: $findings"
}

# inputs that can't be compared

case qa_lefgds/missing_lef {
    set folder [scratch qa_lefgds missing_lef]
    set inputs [lg_test::inputs $folder]
    dict set inputs lef [list [file join $folder tech.lef] [file join $folder none.lef]]
    expect_error "*none.lef is not there" {qa::lefgds::check $inputs [file join $folder run]}
}

case qa_lefgds/missing_gds {
    set folder [scratch qa_lefgds missing_gds]
    set inputs [lg_test::inputs $folder]
    dict set inputs gds [list [file join $folder none.gds]]
    expect_error "*none.gds is not there" {qa::lefgds::check $inputs [file join $folder run]}
}

case qa_lefgds/gds_without_the_cell {
    lg_test::error_of gds_without_the_cell "*no GDS file holds the cell lg_other*" {{MACRO lg_cell} {MACRO lg_other} {END lg_cell} {END lg_other}}
}

case qa_lefgds/cell_in_two_gds {
    set folder [scratch qa_lefgds cell_in_two_gds]
    set inputs [lg_test::inputs $folder]
    dict set inputs gds [list [lg_test::gds base] [lg_test::gds pin_wide]]
    expect_error "*the cell lg_cell is in two GDS files, */qa_lefgds/gds/base.gds and */qa_lefgds/gds/pin_wide.gds" {
        qa::lefgds::check $inputs [file join $folder run]
    }
}

case qa_lefgds/gds_unit_not_nm {
    lg_test::error_of gds_unit_not_nm "*database unit of 0.01 um, where 0.001 um is needed*" {} coarse
}

case qa_lefgds/via_generated {
    lg_test::error_of via_generated "*VIA lg_rule, whose definition gives no shapes*" {
        {        RECT 0.460 0.600 0.750 1.400 ;} "        RECT 0.460 0.600 0.750 1.400 ;\n      VIA 0.605 0.985 lg_rule ;"
    }
}

case qa_lefgds/via_undefined {
    lg_test::error_of via_undefined "*VIA lg_none, which no LEF file defines" {
        {        RECT 0.460 0.600 0.750 1.400 ;} "        RECT 0.460 0.600 0.750 1.400 ;\n      VIA 0.605 0.985 lg_none ;"
    }
}

case qa_lefgds/lef_layer_not_in_lyp {
    lg_test::error_of lef_layer_not_in_lyp "*has no layer met9, which the LEF uses*" {"      LAYER met1 ;\n        RECT 0.100" "      LAYER met9 ;\n        RECT 0.100"}
}

case qa_lefgds/lyp_without_met1 {
    set tech [file normalize [file join build tests qa_lefgds pdk sky130A libs.tech klayout tech]]
    file mkdir $tech
    set kept {}
    foreach block [regexp -all -inline {<properties>.*?</properties>} [qa::slurp [qa::lyp_path sky130A]]] {
        if {![regexp {<name>met1\.} $block]} {
            lappend kept $block
        }
    }
    set handle [open [file join $tech sky130A.lyp] w]
    puts $handle "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<layer-properties>\n[join $kept \n]\n</layer-properties>"
    close $handle
    set folder [scratch qa_lefgds lyp_without_met1]
    set inputs [lg_test::inputs $folder]
    lg_test::with_env [list PDK_ROOT [file normalize [file join build tests qa_lefgds pdk]]] {
        expect_error "*sky130A.lyp has no met1.drawing*" {qa::lefgds::check $inputs [file join $folder run]}
    }
}

case qa_lefgds/lyp_names_a_layer_twice {
    set folder [scratch qa_lefgds lyp_names_a_layer_twice]
    set tech [file join $folder pdk sky130A libs.tech klayout tech]
    file mkdir $tech
    set text [qa::slurp [qa::lyp_path sky130A]]
    if {[string first {<name>met1.pin - 68/16</name>} $text] < 0} {
        error "the kit's layer file names no met1.pin - 68/16"
    }
    set handle [open [file join $tech sky130A.lyp] w]
    puts -nonewline $handle [string map {{<name>met1.pin - 68/16</name>} {<name>met1.drawing - 68/16</name>}} $text]
    close $handle
    set inputs [lg_test::inputs $folder]
    lg_test::with_env [list PDK_ROOT [file normalize [file join $folder pdk]]] {
        expect_error "*lef_gds.py: the KLayout layer file */sky130A.lyp names met1.drawing twice, as 68/20 and 68/16*" {
            qa::lefgds::check $inputs [file join $folder run]
        }
    }
}

case qa_lefgds/kit_unknown {
    lg_test::error_of kit_unknown "*KLayout layer file *nokit.lyp of the kit nokit is not there" {} base {kit nokit}
}

case qa_lefgds/boundary_layer_missing {
    set folder [scratch qa_lefgds boundary_layer_missing]
    set inputs [lg_test::inputs $folder]
    dict unset inputs template boundary_layer
    expect_error "the template gives no boundary_layer*" {qa::lefgds::check $inputs [file join $folder run]}
}

case qa_lefgds/boundary_layer_garbled {
    lg_test::error_of boundary_layer_garbled "the template gives boundary_layer as '235', which is not a GDS layer N/M" {} base {boundary_layer 235}
}

case qa_lefgds/python_not_set {
    set folder [scratch qa_lefgds python_not_set]
    set inputs [lg_test::inputs $folder]
    lg_test::with_env {PYTHON_EXE ""} {
        expect_error "PYTHON_EXE is not set*" {qa::lefgds::check $inputs [file join $folder run]}
    }
}

case qa_lefgds/python_without_klayout {
    set folder [file normalize [file join build tests qa_lefgds fake]]
    file mkdir $folder
    set wrapper [file join $folder isolated_python.sh]
    set handle [open $wrapper w]
    puts $handle "#!/bin/sh\n# test tool: PYTHON_EXE without site packages or PYTHONPATH, so klayout can't be imported\nexec $::env(PYTHON_EXE) -S -E \"\$@\""
    close $handle
    file attributes $wrapper -permissions 0755
    lg_test::gds base
    lg_test::with_env [list PYTHON_EXE $wrapper] {
        lg_test::error_of python_without_klayout "*exit code 2*the klayout module can't be imported*"
    }
}

case qa_lefgds/output_garbled {
    lg_test::gds base
    set fake [lg_test::fake_python garbled "BOUNDARY lg_cell 0 0 1380\nQA KLAYOUT DONE" 0]
    lg_test::with_env [list PYTHON_EXE $fake] {
        lg_test::error_of output_garbled "lef_gds.py printed a line that can't be read*: BOUNDARY lg_cell 0 0 1380"
    }
}

case qa_lefgds/output_without_done {
    lg_test::gds base
    set fake [lg_test::fake_python undone "BOUNDARY lg_cell 0 0 1380 2380" 0]
    lg_test::with_env [list PYTHON_EXE $fake] {
        lg_test::error_of output_without_done "lef_gds.py did not print QA KLAYOUT DONE last*"
    }
}

case qa_lefgds/output_of_a_failed_run {
    lg_test::gds base
    set fake [lg_test::fake_python failed "BOUNDARY lg_cell 0 0 1380 2380\nQA KLAYOUT DONE" 3]
    lg_test::with_env [list PYTHON_EXE $fake] {
        lg_test::error_of output_of_a_failed_run "lef_gds.py ended with exit code 3*"
    }
}

case qa_lefgds/output_missing_a_cell {
    lg_test::gds base
    set fake [lg_test::fake_python partial "QA KLAYOUT DONE" 0]
    lg_test::with_env [list PYTHON_EXE $fake] {
        lg_test::error_of output_missing_a_cell "lef_gds.py gave no boundary for the cell lg_cell"
    }
}
