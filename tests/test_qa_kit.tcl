# QA kit: the command line, its inputs and its exit codes
source qa/kit.tcl
source tests/cases/qa_grid/gds_write.tcl
source tests/qa_run.tcl

namespace eval kit_test {
    variable folder [file join build tests qa_kit frame]
    variable template tests/cases/qa_kit/tiny_template.tcl
    variable lef tests/cases/qa_kit/tiny.lef
    variable gds ""
}

# the text of a file with some edits, each an exact text and its replacement, written to the run folder
proc kit_test::edited {source name args} {
    variable folder
    set text [qa::slurp $source]
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "the edit '$from' found nothing in $source"
        }
        set text [string map [list $from $to] $text]
    }
    file mkdir $folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A copy of the tiny template with some edits. The copy lies elsewhere, so it sources the kit's tap rule by its
# full path.
proc kit_test::template_edited {name args} {
    variable template
    set rule [file normalize qa/tap_rule.tcl]
    return [kit_test::edited $template $name \
        {source [file join [file dirname [info script]] .. .. .. qa tap_rule.tcl]} [list source $rule] {*}$args]
}

# A GDS of 1 nm database units: cells is a dict of structure name -> list of {layer datatype x1 y1 x2 y2} in nm
proc kit_test::write_gds {path cells} {
    set structures {}
    dict for {name rects} $cells {
        lappend structures $name [lmap rect $rects {gds_write::rect {*}$rect}]
    }
    return [gds_write::file $path $structures]
}

# the tiny library's cells as GDS: boundary (235/4) and rails (68/20), less the cells named in left_out
proc kit_test::tiny_gds {name {left_out {}}} {
    variable folder
    set cells [dict create]
    foreach {cell width} {tiny_tap_1 460 tiny_fill_1 460 tiny_fill_2 920} {
        if {$cell ni $left_out} {
            dict set cells $cell [list [list 235 4 0 0 $width 2380] [list 68 20 0 -240 $width 240] \
                [list 68 20 0 2140 $width 2620]]
        }
    }
    file mkdir $folder
    return [kit_test::write_gds [file join $folder $name] $cells]
}

# the usual arguments for the tiny library, with a run folder of the case's own
proc kit_test::arguments {name args} {
    variable folder
    variable template
    variable lef
    variable gds
    if {$gds eq ""} {
        set gds [kit_test::tiny_gds tiny.gds]
    }
    set options [dict create --template $template --lef $lef --gds $gds]
    foreach {key value} $args {
        dict set options $key $value
    }
    return [list {*}$options --out [file join $folder $name]]
}

# template: a value missing, or of the wrong form
case qa_kit/template_missing_value {
    set template [kit_test::template_edited no_nwell.tcl "    variable nwell {1.19 2.38}\n" ""]
    lassign [qa_run [kit_test::arguments no_nwell --template $template]] code output
    expect {$code == 2} "exit $code: $output"
    expect {[string match "*QA ERROR: the template *no_nwell.tcl gives no value for 'nwell'*" $output]} $output
    expect {![string match "*QA PASS*" $output]} $output
}

case qa_kit/template_nwell_one_number {
    set template [kit_test::template_edited nwell_one.tcl "variable nwell {1.19 2.38}" "variable nwell 1.19"]
    lassign [qa_run [kit_test::arguments nwell_one --template $template]] code output
    expect {$code == 2} "exit $code: $output"
    expect {[string match "*gives 'nwell' as '1.19', which is not two rising numbers of um*" $output]} $output
}

case qa_kit/template_nwell_falling {
    set template [kit_test::template_edited nwell_falling.tcl "variable nwell {1.19 2.38}" "variable nwell {2.38 1.19}"]
    lassign [qa_run [kit_test::arguments nwell_falling --template $template]] code output
    expect {$code == 2} "exit $code: $output"
    expect {[string match "*'nwell' as '2.38 1.19', which is not two rising numbers of um*" $output]} $output
}

case qa_kit/template_value_off_grid {
    set template [kit_test::template_edited site_off_grid.tcl "variable site_width 0.46" "variable site_width 0.462"]
    lassign [qa_run [kit_test::arguments site_off_grid --template $template]] code output
    expect {$code == 2} "exit $code: $output"
    expect {[string match "*'site_width' as 0.462, which is off its own grid*" $output]} $output
}

case qa_kit/template_tap_cell_not_in_library {
    set template [kit_test::template_edited no_tap.tcl "variable tap_cell tiny_tap_1" "variable tap_cell tiny_tap_2"]
    lassign [qa_run [kit_test::arguments no_tap --template $template]] code output
    expect {$code == 2} "exit $code: $output"
    expect {[string match "*the template's cell tiny_tap_2 is not a row cell of the library*" $output]} $output
}

# LEF and GDS
case qa_kit/lef_macro_not_closed {
    set lef [kit_test::edited $kit_test::lef unclosed.lef "END tiny_fill_2\n" ""]
    lassign [qa_run [kit_test::arguments unclosed --lef $lef]] code output
    expect {$code == 2} "exit $code: $output"
    # END LIBRARY, now at line 80, closes no MACRO tiny_fill_2 of line 55
    expect {[string match "*QA ERROR: *unclosed.lef:85: MACRO tiny_fill_2 of line 60 is not closed*" $output]} $output
}

case qa_kit/lef_macro_not_closed_before_another {
    set lef [kit_test::edited $kit_test::lef unclosed_middle.lef "END tiny_tap_1\n" ""]
    lassign [qa_run [kit_test::arguments unclosed_middle --lef $lef]] code output
    expect {$code == 2} "exit $code: $output"
    # the message must name the MACRO left open, not only a line of the one after it
    expect {[string match "*QA ERROR: *unclosed_middle.lef:*tiny_tap_1*" $output]} $output
}

case qa_kit/lef_missing {
    lassign [qa_run [kit_test::arguments lef_missing --lef tests/cases/qa_kit/nowhere.lef]] code output
    expect {$code == 2} "exit $code: $output"
    expect {[string match "*QA ERROR: the LEF *nowhere.lef is not there*" $output]} $output
}

case qa_kit/gds_without_a_cell {
    set gds [kit_test::tiny_gds no_fill_2.gds tiny_fill_2]
    lassign [qa_run [kit_test::arguments no_fill_2 --gds $gds]] code output
    expect {$code == 2} "exit $code: $output"
    expect {[string match "*QA ERROR: the GDS files hold no cell tiny_fill_2, which the LEF names*" $output]} $output
}

case qa_kit/gds_missing {
    lassign [qa_run [kit_test::arguments gds_missing --gds tests/cases/qa_kit/nowhere.gds]] code output
    expect {$code == 2} "exit $code: $output"
    expect {[string match "*QA ERROR: the GDS *nowhere.gds is not there*" $output]} $output
}

# Magic not on PATH: a scratch folder of links to tclsh and a few basic tools is the child's whole PATH
proc kit_test::bare_path {} {
    variable folder
    set bin [file normalize [file join $folder bin]]
    file delete -force $bin
    file mkdir $bin
    file link -symbolic [file join $bin tclsh] [file normalize [info nameofexecutable]]
    foreach tool {sh cat ls} {
        set path [auto_execok $tool]
        if {$path ne ""} {
            file link -symbolic [file join $bin $tool] [file normalize [lindex $path 0]]
        }
    }
    if {[file exists [file join $bin magic]]} {
        error "the scratch PATH holds magic"
    }
    return $bin
}

case qa_kit/magic_not_on_path {
    set bin [kit_test::bare_path]
    lassign [qa_run [kit_test::arguments no_magic] [list PATH $bin]] code output
    expect {$code == 2} "exit $code: $output"
    expect {[string match "*the tool magic is not on PATH*" $output]} $output
    expect {[string match "*QA ERROR:*" $output] && ![string match "*QA PASS*" $output]} $output
}

case qa_kit/magic_not_on_path_report_only {
    set bin [kit_test::bare_path]
    lassign [qa_run [list {*}[kit_test::arguments no_magic_report] --report-only] [list PATH $bin]] code output
    expect {$code == 2} "exit $code: $output"
    expect {[string match "*the tool magic is not on PATH*" $output]} $output
    expect {![string match "*QA REPORT*" $output] && ![string match "*QA PASS*" $output]} $output
}

# A run folder that holds files the kit did not write, as a mistyped --out of the work tree would: the kit
# must keep them, or refuse the folder
case qa_kit/out_folder_of_other_files {
    set out [file join $kit_test::folder other_files]
    file delete -force $out
    file mkdir [file join $out notes]
    set handle [open [file join $out notes keep.txt] w]
    puts $handle "not the kit's"
    close $handle
    set lef [kit_test::edited $kit_test::lef unclosed_out.lef "END tiny_fill_2\n" ""]
    lassign [qa_run [list {*}[kit_test::arguments other_files --lef $lef] --out $out]] code output
    expect {$code == 2} "exit $code: $output"
    expect {[file exists [file join $out notes keep.txt]]} "the kit deleted [file join $out notes keep.txt]: $output"
}

# the command line
case qa_kit/template_file_missing {
    lassign [qa_run [kit_test::arguments no_template --template tests/cases/qa_kit/nowhere.tcl]] code output
    expect {$code == 2} "exit $code: $output"
    expect {[string match "*nowhere.tcl*" $output]} $output
    expect {[string match "*usage: tclsh qa/qa.tcl --template T*" $output]} $output
}

case qa_kit/no_gds {
    lassign [qa_run [list --template $kit_test::template --lef $kit_test::lef --out [file join $kit_test::folder no_gds]]] code output
    expect {$code == 2} "exit $code: $output"
    expect {[string match "*qa: at least one --lef and one --gds are needed*" $output]} $output
    expect {[string match "*usage: tclsh qa/qa.tcl --template T*" $output]} $output
}

case qa_kit/no_template {
    lassign [qa_run [list --lef $kit_test::lef --gds [kit_test::tiny_gds tiny.gds]]] code output
    expect {$code == 2} "exit $code: $output"
    expect {[string match "*qa: no --template*usage: tclsh qa/qa.tcl*" $output]} $output
}

case qa_kit/unknown_option {
    lassign [qa_run [list {*}[kit_test::arguments unknown] --fast]] code output
    expect {$code == 2} "exit $code: $output"
    expect {[string match "*qa: unknown argument --fast*" $output]} $output
    expect {[string match "*usage: tclsh qa/qa.tcl --template T*" $output]} $output
}

case qa_kit/option_without_value {
    lassign [qa_run [list {*}[kit_test::arguments no_value] --out]] code output
    expect {$code == 2} "exit $code: $output"
    expect {[string match "*qa: --out needs a value*usage:*" $output]} $output
    lassign [qa_run [list {*}[kit_test::arguments jobs_zero] --jobs 0]] code output
    expect {$code == 2} "exit $code: $output"
    expect {[string match "*qa: --jobs needs a whole number above 0*usage:*" $output]} $output
}

# template: the rail layer, which the rails check reads
case qa_kit/template_rail_layer_missing {
    set template [kit_test::template_edited no_rail_layer.tcl "    variable rail_layer met1\n" ""]
    lassign [qa_run [kit_test::arguments no_rail_layer --template $template]] code output
    expect {$code == 2} "exit $code: $output"
    expect {[string match "*QA ERROR: the template *no_rail_layer.tcl gives no value for 'rail_layer'*" $output]} $output
}

case qa_kit/template_rail_layer_unknown {
    set template [kit_test::template_edited rail_layer_li1.tcl "variable rail_layer met1" "variable rail_layer li1"]
    lassign [qa_run [kit_test::arguments rail_layer_li1 --template $template]] code output
    expect {$code == 2} "exit $code: $output"
    expect {[string match "*gives 'rail_layer' as li1, which is not one of met1, met2, met3, met4, met5*" $output]} $output
}

# rows: cells that can't stand in a row of the template, each with its reason
source qa/gds.tcl
source qa/lef.tcl
source qa/pins.tcl
source qa/checks.tcl
source tests/magic.tcl

namespace eval kit_test {
    variable left_out_lefs {tests/cases/qa_kit/tiny_other_site.lef tests/cases/qa_kit/tiny_left_out.lef}
    variable left_out_cells {tiny_other_1 460 tiny_double_1 460 tiny_no_x_1 460 tiny_endcap_1 460 tiny_half_1 690}
}

# a GDS of the cells named, each its boundary (235/4) and VGND rail (68/20), in nm
proc kit_test::boxes_gds {path cells} {
    set structures [dict create]
    foreach {cell width} $cells {
        dict set structures $cell [list [list 235 4 0 0 $width 2380] [list 68 20 0 -240 $width 240]]
    }
    return [kit_test::write_gds $path $structures]
}

case qa_kit/rows_left_out_reasons {
    set gds [kit_test::boxes_gds [file join $kit_test::folder left_out.gds] $kit_test::left_out_cells]
    set options [dict create template $kit_test::template out [file join $kit_test::folder left_out] \
        lef [list $kit_test::lef {*}$kit_test::left_out_lefs] gds [list [kit_test::tiny_gds tiny.gds] $gds] jobs 1]
    set inputs [qa::inputs $options]
    expect {[lsort [dict keys [dict get $inputs row_cells]]] eq {tiny_fill_1 tiny_fill_2 tiny_tap_1}} [dict get $inputs row_cells]
    set left_out [dict get $inputs left_out]
    expect {[dict size $left_out] == 5} $left_out
    foreach {cell reason} {
        tiny_other_1 "its site is other_site, not tiny_site"
        tiny_double_1 "it is 4.760 um high, not one row"
        tiny_no_x_1 "its symmetry is Y, so it can't take every orientation of a row"
        tiny_endcap_1 "its class is ENDCAP PRE"
        tiny_half_1 "it is 0.690 um wide, not a whole number of sites"
    } {
        expect {[dict exists $left_out $cell] && [dict get $left_out $cell] eq $reason} "$cell: [expr {[dict exists $left_out $cell] ? [dict get $left_out $cell] : {not left out}}]"
    }
}

# The tapped tiny library, which passes every check, and one more cell on another site: the rows check finds it,
# and the run fails for that one finding
proc kit_test::clean_library {} {
    set folder [scratch qa_kit rows]
    lassign [magic_run qa_kit/rows tests/cases/qa_kit/tiny_tapped_cells.tcl {TINY_FILL_TAP 0.23 TINY_VGND_SHORT 0}] failed output
    if {$failed || ![regexp -line {^TINY DONE$} $output]} {
        error "Magic did not draw the tapped library: [string range $output end-1500 end]"
    }
    set lef [list tests/cases/qa_kit/tiny_site.lef]
    set gds {}
    foreach cell {tiny_tap_1 tiny_fill_1 tiny_fill_2} {
        lappend lef [file join $folder $cell.lef]
        lappend gds [file join $folder $cell.gds]
    }
    return [list $folder $lef $gds]
}

proc kit_test::library_arguments {out lef gds} {
    set arguments [list --template $kit_test::template --out $out]
    foreach path $lef {
        lappend arguments --lef $path
    }
    foreach path $gds {
        lappend arguments --gds $path
    }
    return $arguments
}

case qa_kit/rows_finding_fails_the_run {
    lassign [kit_test::clean_library] folder lef gds
    lassign [qa_run [kit_test::library_arguments [file join $folder clean] $lef $gds]] code output
    expect {$code == 0 && [regexp -line {^QA PASS: tiny$} $output]} "the library alone: exit $code: [string range $output end-2500 end]"

    lappend lef tests/cases/qa_kit/tiny_other_site.lef
    lappend gds [kit_test::boxes_gds [file join $folder other.gds] {tiny_other_1 460}]
    lassign [qa_run [kit_test::library_arguments [file join $folder other] $lef $gds]] code output
    expect {$code == 1} "exit $code: [string range $output end-2500 end]"
    expect {[regexp -line {^FINDING rows tiny_other_1: can't stand in a row of the template, so no array holds it: its site is other_site, not tiny_site$} $output]} $output
    expect {[regexp -line {^\| rows \| found \| 1 \|} $output]} $output
    expect {[regexp -line {^\| rails \| clean \| 0 \|} $output]} $output
    expect {[regexp -line {^FINDING lef tiny_other_1: SITE other_site is not the template's site tiny_site$} $output]} $output
    expect {[regexp -line {^FINDING lef tiny_other_1: PIN VGND has no label in the GDS} $output]} $output
    expect {[regexp -line {^QA FAIL: 3 findings on tiny$} $output]} $output

    lassign [qa_run [list {*}[kit_test::library_arguments [file join $folder other_report] $lef $gds] --report-only]] code output
    expect {$code == 0 && [regexp -line {^QA REPORT: 3 findings on tiny, every check ran$} $output]} "exit $code: [string range $output end-2500 end]"
}

# a row cell's macro with no SIZE can't be placed, and the message must say so
case qa_kit/lef_macro_without_size {
    set lef [kit_test::edited tests/cases/qa_kit/tiny_other_site.lef no_size.lef "  SIZE 0.460 BY 2.380 ;\n" "" \
        "SITE other_site" "SITE tiny_site"]
    set gds [kit_test::boxes_gds [file join $kit_test::folder no_size.gds] {tiny_other_1 460}]
    lassign [qa_run [list {*}[kit_test::arguments no_size] --lef $lef --gds $gds]] code output
    expect {$code == 2} "exit $code: $output"
    expect {[string match "*QA ERROR: *tiny_other_1*SIZE*" $output]} $output
}

# a template that names a site which the library's LEF doesn't define
case qa_kit/template_names_another_site {
    set template [kit_test::template_edited other_site.tcl {variable site tiny_site} {variable site other_site}]
    lassign [qa_run [kit_test::arguments other_site --template $template]] code output
    expect {$code == 2} "exit $code: $output"
    expect {[string match "*QA ERROR: the template names the site other_site, which none of the LEF files defines (they define tiny_site)*" $output]} $output
}
