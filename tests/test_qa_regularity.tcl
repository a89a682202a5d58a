# QA kit: regularity (poly pitches and base patterns), its table, and the pitches of our library from Magic's devices
source qa/kit.tcl
source qa/lef.tcl
source qa/ext.tcl
source qa/regularity.tcl
source tests/cases/qa_grid/gds_write.tcl

namespace eval regularity_test {
    variable layers {diff {65 20} poly {66 20} tap {65 44} met1 {68 20}}
}

proc regularity_test::rect {layer x1 y1 x2 y2} {
    variable layers
    return [gds_write::rect {*}[dict get $layers $layer] $x1 $y1 $x2 $y2]
}

# A diffusion from x1 to x2 and y1 to y2 with vertical gates, each given by its left edge and length; the poly
# runs 130 nm past the diffusion.
proc regularity_test::strip {x1 y1 x2 y2 gates} {
    set shapes [list [regularity_test::rect diff $x1 $y1 $x2 $y2]]
    foreach {left length} $gates {
        lappend shapes [regularity_test::rect poly $left [expr {$y1 - 130}] [expr {$left + $length}] [expr {$y2 + 130}]]
    }
    return $shapes
}

# Writes the structures (name and shapes, in file order) as one GDS in the case's folder and measures the cells
# named, every structure by default
proc regularity_test::measure {folder structures {cells ""} {dbu 0.001}} {
    set path [gds_write::file [file join $folder cells.gds] $structures $dbu]
    if {$cells eq ""} {
        set cells [dict keys $structures]
    }
    return [qa::regularity::measure [regularity_test::inputs $cells [list $path]] [file join $folder run]]
}

proc regularity_test::inputs {cells paths} {
    set macros [dict create]
    foreach cell $cells {
        dict set macros $cell {}
    }
    return [dict create template {library test kit sky130A} macros $macros gds $paths]
}

# Runs body with the environment variable set to value (or unset when value is ""), and puts it back
proc regularity_test::with_env {name value body} {
    set saved [expr {[info exists ::env($name)] ? [list $::env($name)] : ""}]
    if {$value eq ""} {
        unset -nocomplain ::env($name)
    } else {
        set ::env($name) $value
    }
    catch {uplevel 1 $body} result options
    if {[llength $saved]} {
        set ::env($name) [lindex $saved 0]
    } else {
        unset -nocomplain ::env($name)
    }
    return -options $options $result
}

# a stand-in for PYTHON_EXE: a shell script whose first lines say that it is a deliberate test bug
proc regularity_test::python {folder name purpose body} {
    set path [file normalize [file join $folder $name]]
    set handle [open $path w]
    puts $handle "#!/bin/sh\n# A deliberate test bug: $purpose.\n$body"
    close $handle
    file attributes $path -permissions 0755
    return $path
}

# a kit folder holding only the KLayout layer file given (or none), for PDK_ROOT
proc regularity_test::kit {folder text} {
    set tech [file join $folder pdk sky130A libs.tech klayout tech]
    file mkdir $tech
    if {$text ne ""} {
        set handle [open [file join $tech sky130A.lyp] w]
        puts -nonewline $handle $text
        close $handle
    }
    return [file normalize [file join $folder pdk]]
}

# the kit's layer file without the entry named, or whole
proc regularity_test::lyp_without {name} {
    set text [qa::slurp [file join $::env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]]
    if {$name eq ""} {
        return $text
    }
    set parts [split [string map [list " <properties>" \x01] $text] \x01]
    set kept [lmap part $parts {expr {[string match "*<name>$name</name>*" $part] ? [continue] : $part}}]
    if {[llength $kept] != [llength $parts] - 1} {
        error "the kit's layer file has [expr {[llength $parts] - [llength $kept]}] entries named $name, not one"
    }
    return [join $kept " <properties>"]
}

proc regularity_test::table {args} {
    return [exec [info nameofexecutable] qa/regularity_table.tcl {*}$args 2>@1]
}

# base patterns
case qa_regularity/one_pattern_cut_differently {
    set folder [scratch qa_regularity one_pattern_cut_differently]
    set whole [regularity_test::strip 0 0 2000 420 {400 150 1090 150}]
    # the same diffusion as two overlapping pieces, and each poly line cut across and along
    set cut [list [regularity_test::rect diff 0 0 1200 420] [regularity_test::rect diff 1000 0 2000 420] \
        [regularity_test::rect poly 400 -130 550 200] [regularity_test::rect poly 400 200 550 550] \
        [regularity_test::rect poly 1090 -130 1165 550] [regularity_test::rect poly 1165 -130 1240 550]]
    set measured [regularity_test::measure $folder [list whole $whole cut $cut]]
    expect {[dict get $measured patterns] eq {{cut whole}}} [dict get $measured patterns]
    expect {[dict get $measured empty] eq ""}
    expect {[dict get $measured cells] == 2}
    expect {[dict get $measured pitches] eq {690 {2 2}}} [dict get $measured pitches]
}

# One poly edge 5 nm off makes a second pattern and moves that gate's centre by 2.5 nm, whichever cell comes
# first by name or in the file.
case qa_regularity/poly_edge_off_two_patterns {
    set folder [scratch qa_regularity poly_edge_off_two_patterns]
    set even [regularity_test::strip 0 0 2000 420 {400 150 1090 150}]
    set off [regularity_test::strip 0 0 2000 420 {400 155 1090 150}]
    foreach {even_name off_name} {a_even b_off b_even a_off} {
        foreach structures [list [list $even_name $even $off_name $off] [list $off_name $off $even_name $even]] {
            set measured [regularity_test::measure $folder $structures]
            expect {[dict get $measured patterns] eq [lsort [list $even_name $off_name]]} [dict get $measured patterns]
            expect {[dict get $measured pitches] eq {687.5 {1 1} 690 {1 1}}} [dict get $measured pitches]
        }
    }
}

case qa_regularity/empty_cell_apart {
    set folder [scratch qa_regularity empty_cell_apart]
    set tap_only [list [regularity_test::rect tap 0 0 460 2380] [regularity_test::rect met1 0 -240 460 240]]
    set measured [regularity_test::measure $folder [list tapcell $tap_only gate [regularity_test::strip 0 0 1000 420 {400 150}]]]
    expect {[dict get $measured empty] eq {tapcell}} [dict get $measured empty]
    expect {[dict get $measured patterns] eq {gate}} [dict get $measured patterns]
    expect {[dict get $measured cells] == 2}
}

# diff alone and poly alone are patterns of their own
case qa_regularity/diff_or_poly_alone {
    set folder [scratch qa_regularity diff_or_poly_alone]
    set measured [regularity_test::measure $folder [list \
        diode [list [regularity_test::rect diff 100 100 700 800]] \
        line [list [regularity_test::rect poly 100 100 700 800]]]]
    expect {[dict get $measured patterns] eq {diode line}} [dict get $measured patterns]
    expect {[dict get $measured empty] eq ""}
}

# Only the LEF macros are measured, each flattened in its own frame: a macro that places a cell holding the
# strip is the same pattern as the strip drawn in it.
case qa_regularity/macros_only_flattened {
    set folder [scratch qa_regularity macros_only_flattened]
    set shapes [regularity_test::strip 0 0 2000 420 {400 150 1090 150}]
    set placed [list [dict create kind sref sname leaf xy {0 0}]]
    set measured [regularity_test::measure $folder [list leaf $shapes placed $placed drawn $shapes \
        other [regularity_test::strip 0 0 900 420 {100 150 500 150}]] {placed drawn}]
    expect {[dict get $measured cells] == 2}
    expect {[dict get $measured patterns] eq {{drawn placed}}} [dict get $measured patterns]
    expect {[dict get $measured pitches] eq {690 {2 2}}} [dict get $measured pitches]
}

# poly pitches
case qa_regularity/two_pitches_in_one_diffusion {
    set folder [scratch qa_regularity two_pitches_in_one_diffusion]
    # centres 475, 1165 and 1625 nm (690 then 460), the reverse (460 then 690), and three at 690
    set measured [regularity_test::measure $folder [list \
        wide_first [regularity_test::strip 0 0 2000 420 {400 150 1090 150 1550 150}] \
        narrow_first [regularity_test::strip 0 0 2000 420 {400 150 860 150 1550 150}] \
        even [regularity_test::strip 0 0 2600 420 {400 150 1090 150 1780 150}]]]
    expect {[dict get $measured pitches] eq {460 {2 2} 690 {4 3}}} [dict get $measured pitches]
    expect {[llength [dict get $measured patterns]] == 3}
}

case qa_regularity/one_gate_no_pitch {
    set folder [scratch qa_regularity one_gate_no_pitch]
    set measured [regularity_test::measure $folder [list single [regularity_test::strip 0 0 1000 420 {400 150}]]]
    expect {[dict size [dict get $measured pitches]] == 0} [dict get $measured pitches]
    expect {[dict get $measured patterns] eq {single}}
}

# Two diffusions 270 nm and 5 nm apart hold gates whose centres lie 720 nm apart, which don't pair; once the
# diffusions touch they are one, and they do.
case qa_regularity/separate_diffusions_dont_pair {
    set folder [scratch qa_regularity separate_diffusions_dont_pair]
    foreach {gap expected} {270 {} 5 {} 0 {720 {1 1}}} {
        set right [expr {1000 + $gap}]
        set shapes [list [regularity_test::rect diff 0 0 1000 420] [regularity_test::rect poly 700 -130 850 550] \
            [regularity_test::rect diff $right 0 [expr {$right + 1000}] 420] [regularity_test::rect poly 1420 -130 1570 550]]
        set measured [regularity_test::measure $folder [list pair $shapes]]
        expect {[dict get $measured pitches] eq $expected} "gap $gap: [dict get $measured pitches]"
    }
}

# A tap that abuts the diffusion is no part of it, so poly over the tap is no gate.
case qa_regularity/tap_is_no_diffusion {
    set folder [scratch qa_regularity tap_is_no_diffusion]
    set shapes [list [regularity_test::rect diff 0 0 1000 420] [regularity_test::rect tap 1000 0 1500 420] \
        [regularity_test::rect poly 400 -130 550 550] [regularity_test::rect poly 1200 -130 1350 550]]
    set measured [regularity_test::measure $folder [list butted $shapes]]
    expect {[dict size [dict get $measured pitches]] == 0} [dict get $measured pitches]
}

# Gates across a vertical diffusion are measured along y.
case qa_regularity/horizontal_gates {
    set folder [scratch qa_regularity horizontal_gates]
    set shapes [list [regularity_test::rect diff 0 0 420 2000] [regularity_test::rect poly -130 400 550 550] \
        [regularity_test::rect poly -130 1090 550 1240]]
    set measured [regularity_test::measure $folder [list upright $shapes]]
    expect {[dict get $measured pitches] eq {690 {1 1}}} [dict get $measured pitches]
}

# Gates 1 um long across a diffusion 420 nm high are wider than tall, and still vertical.
case qa_regularity/long_gates_wider_than_tall {
    set folder [scratch qa_regularity long_gates_wider_than_tall]
    set measured [regularity_test::measure $folder [list long [regularity_test::strip 0 0 3000 420 {300 1000 1700 1000}]]]
    expect {[dict get $measured pitches] eq {1400 {1 1}}} [dict get $measured pitches]
}

# an L-shaped diffusion: a gate over its corner, and gates that run across it both ways
case qa_regularity/bent_gate_error {
    set folder [scratch qa_regularity bent_gate_error]
    set corner [list [regularity_test::rect diff 0 0 2000 420] [regularity_test::rect diff 0 0 420 2000] \
        [regularity_test::rect poly -130 -130 550 550] [regularity_test::rect poly 1200 -130 1350 550]]
    expect_error "*corner: the gate at (0.000, 0.000) um has source or drain on two neighbouring sides*" {
        regularity_test::measure $folder [list corner $corner]
    }
}

case qa_regularity/gates_both_ways_error {
    set folder [scratch qa_regularity gates_both_ways_error]
    set both [list [regularity_test::rect diff 0 0 2000 420] [regularity_test::rect diff 0 0 420 2000] \
        [regularity_test::rect poly 1200 -130 1350 550] [regularity_test::rect poly -130 1200 550 1350]]
    expect_error "*both: the gates of the diffusion at (0.000, 0.000) um don't all run across it one way*" {
        regularity_test::measure $folder [list both $both]
    }
}

# A diffusion of two arms joined at their left ends, with one gate across each arm: gates that meet along x are
# 150 nm apart, and gates that overlap along x by 5 nm can't be put in order.
case qa_regularity/overlapping_gates_error {
    set folder [scratch qa_regularity overlapping_gates_error]
    set arms [list [regularity_test::rect diff 0 0 2000 420] [regularity_test::rect diff 0 1000 2000 1420] \
        [regularity_test::rect diff 0 0 200 1420] [regularity_test::rect poly 400 -130 550 550]]
    set measured [regularity_test::measure $folder [list meeting [concat $arms [list [regularity_test::rect poly 550 870 700 1550]]]]]
    expect {[dict get $measured pitches] eq {150 {1 1}}} [dict get $measured pitches]
    expect_error "*overlapping: two gates of the diffusion at (0.000, 0.000) um overlap along it, so they can't be put in order*" {
        regularity_test::measure $folder [list overlapping [concat $arms [list [regularity_test::rect poly 545 870 695 1550]]]]
    }
}

# inputs that can't be measured
case qa_regularity/missing_gds {
    set folder [scratch qa_regularity missing_gds]
    expect_error "the GDS */missing_gds/nothing.gds is not there" {
        qa::regularity::measure [regularity_test::inputs {cell} [list [file join $folder nothing.gds]]] $folder
    }
}

case qa_regularity/gds_without_a_macro {
    set folder [scratch qa_regularity gds_without_a_macro]
    expect_error "*regularity.py: no GDS file holds the cell absent*" {
        regularity_test::measure $folder [list present [regularity_test::strip 0 0 1000 420 {400 150}]] {present absent}
    }
}

case qa_regularity/cell_in_two_gds {
    set folder [scratch qa_regularity cell_in_two_gds]
    set structures [list twice [regularity_test::strip 0 0 1000 420 {400 150}]]
    set paths [list [gds_write::file [file join $folder one.gds] $structures] [gds_write::file [file join $folder two.gds] $structures]]
    expect_error "*the cell twice is in two GDS files*" {
        qa::regularity::measure [regularity_test::inputs {twice} $paths] [file join $folder run]
    }
}

case qa_regularity/gds_unit_not_1nm {
    set folder [scratch qa_regularity gds_unit_not_1nm]
    expect_error "*has a database unit of 0.0005 um, where 0.001 um is needed*" {
        regularity_test::measure $folder [list fine [regularity_test::strip 0 0 1000 420 {400 150}]] "" 0.0005
    }
}

case qa_regularity/lyp_without_poly {
    set folder [scratch qa_regularity lyp_without_poly]
    set root [regularity_test::kit $folder [regularity_test::lyp_without {poly.drawing - 66/20}]]
    regularity_test::with_env PDK_ROOT $root {
        expect_error "*regularity.py: the KLayout layer file */sky130A.lyp has no poly.drawing" {
            regularity_test::measure $folder [list cell [regularity_test::strip 0 0 1000 420 {400 150}]]
        }
    }
}

case qa_regularity/lyp_missing_or_garbled {
    set folder [scratch qa_regularity lyp_missing_or_garbled]
    set structures [list cell [regularity_test::strip 0 0 1000 420 {400 150}]]
    regularity_test::with_env PDK_ROOT [regularity_test::kit [file join $folder none] ""] {
        expect_error "the KLayout layer file */none/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp of the kit sky130A is not there" {
            regularity_test::measure $folder $structures
        }
    }
    regularity_test::with_env PDK_ROOT [regularity_test::kit [file join $folder cut] "<layer-properties>\n <properties>"] {
        expect_error "*sky130A.lyp is not XML*" {
            regularity_test::measure $folder $structures
        }
    }
    set twice [string map [list {<name>poly.pin - 66/16</name>} {<name>poly.drawing - 66/16</name>}] [regularity_test::lyp_without {}]]
    regularity_test::with_env PDK_ROOT [regularity_test::kit [file join $folder twice] $twice] {
        expect_error "*names poly.drawing twice, as 66/20 and 66/16*" {
            regularity_test::measure $folder $structures
        }
    }
}

# PYTHON_EXE unset, and stand-ins that garble a line, leave out the last line or fail after a full run
case qa_regularity/script_output_garbled {
    set folder [scratch qa_regularity script_output_garbled]
    set structures [list cell [regularity_test::strip 0 0 2000 420 {400 150 1090 150}]]
    regularity_test::with_env PYTHON_EXE "" {
        expect_error "PYTHON_EXE is not set*" { regularity_test::measure $folder $structures }
    }
    set python $::env(PYTHON_EXE)
    set garbled [regularity_test::python $folder garbled.sh "it runs the measurement and garbles its PITCH lines" \
        "'$python' \"\$@\" | sed 's/^PITCH /PITCH x /'"]
    regularity_test::with_env PYTHON_EXE $garbled {
        expect_error "regularity.py printed a line that can't be read (line 2 of *): PITCH x cell 690 1" {
            regularity_test::measure $folder $structures
        }
    }
    set cut [regularity_test::python $folder cut.sh "it runs the measurement and drops its last line" \
        "'$python' \"\$@\" | sed '/^QA KLAYOUT DONE\$/d'"]
    regularity_test::with_env PYTHON_EXE $cut {
        expect_error "regularity.py did not print QA KLAYOUT DONE last*" { regularity_test::measure $folder $structures }
    }
    set failing [regularity_test::python $folder failing.sh "it runs the measurement and then exits with 3" \
        "'$python' \"\$@\"\nexit 3"]
    regularity_test::with_env PYTHON_EXE $failing {
        expect_error "regularity.py ended with exit code 3*" { regularity_test::measure $folder $structures }
    }
    set lost [regularity_test::python $folder lost.sh "it forgets the last cell's line" \
        "'$python' \"\$@\" | sed '/^CELL cell /d'"]
    regularity_test::with_env PYTHON_EXE $lost {
        expect_error "regularity.py gave a pitch of the cell cell out of turn*" { regularity_test::measure $folder $structures }
    }
    regularity_test::with_env PYTHON_EXE [file join $folder no_python] {
        expect_error "PYTHON_EXE is */no_python, which is not an executable file" { regularity_test::measure $folder $structures }
    }
}

# A stand-in that drops every line of the second cell leaves it with no figures.
case qa_regularity/script_drops_a_cell {
    set folder [scratch qa_regularity script_drops_a_cell]
    set structures [list a_kept [regularity_test::strip 0 0 2000 420 {400 150 1090 150}] \
        b_dropped [regularity_test::strip 0 0 2000 420 {400 150 1090 150}]]
    set python $::env(PYTHON_EXE)
    set dropping [regularity_test::python $folder dropping.sh "it runs the measurement and drops every line of the cell b_dropped" \
        "'$python' \"\$@\" | sed -e '/^CELL b_dropped /d' -e '/^PITCH b_dropped /d' -e '/^PATTERN \[0-9\]* b_dropped\$/d'"]
    regularity_test::with_env PYTHON_EXE $dropping {
        expect_error "regularity.py gave no figures for the cell b_dropped (output in *)" { regularity_test::measure $folder $structures }
    }
    set printed [qa::slurp [file join $folder run regularity.out]]
    expect {[string match "CELL a_kept 1 2\n*" $printed] && [string first b_dropped $printed] < 0} $printed
}

# the text, the notes and the table
case qa_regularity/text_read_back {
    set folder [scratch qa_regularity text_read_back]
    set qa::notes {}
    set measured [regularity_test::measure $folder [list \
        a [regularity_test::strip 0 0 2000 420 {400 150 1090 150 1550 150}] \
        b [regularity_test::strip 0 0 2000 420 {400 150 1090 150 1550 150}] \
        c [regularity_test::strip 0 0 2000 420 {400 155 1090 150}] \
        fill [list [regularity_test::rect met1 0 -240 460 240]]]]
    set found [qa::regularity::read [file join $folder run regularity.txt]]
    expect {[dict get $found library] eq "test"}
    expect {[dict get $found cells] == 4}
    expect {[dict get $found pitches] eq [dict get $measured pitches]} "[dict get $found pitches] against [dict get $measured pitches]"
    expect {[dict get $found pitches] eq {460 {2 2} 687.5 {1 1} 690 {2 2}}} [dict get $found pitches]
    expect {[dict get $found patterns] == 2 && [dict get $found empty] == 1}
    set notes [lmap note $qa::notes {expr {[lindex $note 0] eq "regularity" ? [lindex $note 1] : [continue]}}]
    expect {[string match "4 cells: 3 distinct poly pitches, 2 distinct base patterns and 1 cell with no diff and no poly*" [lindex $notes 0]]} [lindex $notes 0]
    expect {"poly pitch 687.5 nm: 1 time in 1 cell" in $notes} $notes
    expect {"one base pattern in 2 cells: a, b" in $notes} $notes
    expect {"1 cell has a base pattern of its own" in $notes} $notes
    expect {"no diff and no poly: fill" in $notes} $notes
}

proc regularity_test::text {folder name library pitches} {
    set lines [list "# generated by qa/regularity.tcl: poly pitches and base patterns of $library" "library $library" \
        "cells 10" "pitches [expr {[llength $pitches] / 2}]"]
    foreach {nm count} $pitches {
        lappend lines "pitch $nm nm: $count times in 2 cells"
    }
    lappend lines "patterns 1" "pattern 1: 2 cells: x y" "empty 1: z"
    set path [file join $folder $name]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# The commonest pitches come by count, and a tie goes to the smaller pitch, in whatever order the file lists them.
case qa_regularity/table_commonest {
    set folder [scratch qa_regularity table_commonest]
    set first [regularity_test::text $folder first.txt lib_a {460 5 690 9 920 1 1000 5}]
    set second [regularity_test::text $folder second.txt lib_b {690 2 460 3}]
    set third [regularity_test::text $folder third.txt lib_c {1000 5 920 1 690 9 460 5}]
    set output [regularity_test::table $first $second $third]
    set lines [lrange [split $output \n] 1 end]
    expect {[string match "<!-- Generated by qa/regularity_table.tcl from *first.txt, *second.txt, *third.txt; do not edit -->" [lindex [split $output \n] 0]]} $output
    expect {[lindex $lines 0] eq "| Library | Cells | Distinct poly pitches | Distinct base patterns | Commonest pitches (times) |"} [lindex $lines 0]
    expect {[lindex $lines 2] eq "| lib_a | 10 | 4 | 1 | 690 nm (9), 460 nm (5), 1000 nm (5) |"} [lindex $lines 2]
    expect {[lindex $lines 3] eq "| lib_b | 10 | 2 | 1 | 460 nm (3), 690 nm (2) |"} [lindex $lines 3]
    expect {[lindex $lines 4] eq "| lib_c | 10 | 4 | 1 | 690 nm (9), 460 nm (5), 1000 nm (5) |"} [lindex $lines 4]
    set none [regularity_test::text $folder none.txt lib_d {}]
    expect {[string match "*| lib_d | 10 | 0 | 1 | none |*" [regularity_test::table $first $none]]}
}

case qa_regularity/table_bad_input {
    set folder [scratch qa_regularity table_bad_input]
    set good [regularity_test::text $folder good.txt lib_a {460 5}]
    expect_error "*usage: tclsh qa/regularity_table.tcl*" { regularity_test::table $good }
    expect_error "*regularity_table: */table_bad_input/absent.txt is not there*" {
        regularity_test::table $good [file join $folder absent.txt]
    }
    set text [qa::slurp $good]
    set handle [open [file join $folder garbled.txt] w]
    puts -nonewline $handle [string map {"pitch 460 nm: 5 times" "pitch 460 nm: five times"} $text]
    close $handle
    expect_error "*garbled.txt:5: a line that can't be read: pitch 460 nm: five times in 2 cells*" {
        regularity_test::table $good [file join $folder garbled.txt]
    }
    set handle [open [file join $folder short.txt] w]
    puts -nonewline $handle [string map {"pitches 1" "pitches 2"} $text]
    close $handle
    expect_error "*short.txt counts 2 pitches and 1 patterns but lists 1 and 1*" {
        regularity_test::table $good [file join $folder short.txt]
    }
}

# Second route: the pitches of our built library from the devices that Magic extracts. Gates in one row of one
# device model, in order of x, are neighbours where they share a source or drain node; a device line gives the
# gate's lower left corner and its length along x. {nm {count cells}} as qa::regularity::measure gives it.
proc regularity_test::device_pitches {folder cells unit} {
    set per_cell [dict create]
    foreach cell $cells {
        set path [file join $folder $cell.ext]
        set devices [dict create]
        set number 0
        foreach line [split [qa::slurp $path] \n] {
            incr number
            if {![string match "device *" $line]} {
                continue
            }
            set words [qa::ext::words $line]
            set params [dict create]
            set rest {}
            foreach word [lrange $words 7 end] {
                if {![llength $rest] && [regexp {^([a-z]+)=(-?[0-9]+)$} $word -> key value]} {
                    dict set params $key $value
                } else {
                    lappend rest $word
                }
            }
            # a device with no length and width (a diode) has no gate
            if {![dict exists $params l] && ![dict exists $params w]} {
                continue
            }
            lassign $words - kind model x y
            if {$kind ne "msubckt" || ![dict exists $params l] || ![dict exists $params w] || [llength $rest] != 10
                || ![string is integer -strict $x] || ![string is integer -strict $y]} {
                error "$path:$number: an unparsed device line: $line"
            }
            lassign $rest substrate gate gate_length gate_attributes source source_length source_attributes drain
            dict lappend devices $model [list [expr {2 * $x + [dict get $params l]}] $y \
                [expr {$y + [dict get $params w]}] [list $source $drain]]
        }
        dict for {model list} $devices {
            # rows: devices whose gates overlap in y
            set rows {}
            set top ""
            foreach device [lsort -integer -index 1 $list] {
                if {$top eq "" || [lindex $device 1] >= $top} {
                    lappend rows {}
                    set top [lindex $device 2]
                }
                set top [expr {max($top, [lindex $device 2])}]
                lset rows end [concat [lindex $rows end] [list $device]]
            }
            foreach row $rows {
                set row [lsort -integer -index 0 $row]
                foreach left [lrange $row 0 end-1] right [lrange $row 1 end] {
                    set shared [lmap node [lindex $left 3] {expr {$node in [lindex $right 3] ? $node : [continue]}}]
                    if {![llength $shared]} {
                        continue
                    }
                    set doubled [expr {([lindex $right 0] - [lindex $left 0]) * $unit}]
                    set nm [expr {$doubled % 2 ? "[expr {$doubled / 2}].5" : $doubled / 2}]
                    set before [expr {[dict exists $per_cell $nm $cell] ? [dict get $per_cell $nm $cell] : 0}]
                    dict set per_cell $nm $cell [expr {$before + 1}]
                }
            }
        }
    }
    set pitches [dict create]
    foreach nm [lsort -real [dict keys $per_cell]] {
        set count 0
        foreach {cell times} [dict get $per_cell $nm] {
            incr count $times
        }
        dict set pitches $nm [list $count [dict size [dict get $per_cell $nm]]]
    }
    return $pitches
}

case qa_regularity/our_library_against_magic_devices {
    set folder [scratch qa_regularity our_library]
    set macros [dict create]
    foreach path [lsort [glob -nocomplain build/lef/zr_*.lef]] {
        if {[file tail $path] ne "zr_site.lef"} {
            dict for {name macro} [dict get [qa::lef::read $path] macros] {
                dict set macros $name $macro
            }
        }
    }
    set gds [lsort [lmap path [glob -nocomplain build/gds/zr_*.gds] {file normalize $path}]]
    expect {[dict size $macros] > 0 && [llength $gds] > 0} "[dict size $macros] macros in build/lef, [llength $gds] GDS files in build/gds"
    set cells [lsort [dict keys $macros]]
    set template [qa::read_template tech/zr_template.tcl]
    set measured [qa::regularity::measure [dict create template $template macros $macros gds $gds] [file join $folder klayout]]

    set output [qa::magic [file join $folder magic] tests/cases/qa_regularity/extract.tcl $template \
        [list QA_GDS $gds QA_CELLS $cells]]
    expect {[regexp -line {^QA SCALE (\S+)$} $output -> scale]} "Magic gave no scale"
    set unit [expr {round($scale * 1000.0)}]
    expect {$unit >= 1 && abs($scale * 1000.0 - $unit) < 1e-3} "Magic's unit of $scale um is no whole number of nm"
    set devices [regularity_test::device_pitches [file join $folder magic] $cells $unit]
    expect {[dict size [dict get $measured pitches]] > 0} "KLayout found no pitch in our library"
    expect {$devices eq [dict get $measured pitches]} "from Magic's devices: $devices; from KLayout: [dict get $measured pitches]"
}
