# QA kit: LEF reader
source qa/lef.tcl

set qa_lef_cell tests/cases/qa_grid/cell.lef

# a copy of the small library with some edits, each an exact text and its replacement
proc qa_lef_edited {name args} {
    set handle [open $::qa_lef_cell]
    set text [read $handle]
    close $handle
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "the edit '$from' found nothing in $::qa_lef_cell"
        }
        set text [string map [list $from $to] $text]
    }
    set folder [file join build tests qa_lef]
    file mkdir $folder
    set path [file join $folder $name.lef]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

case qa_lef/cell_read {
    set library [qa::lef::read $qa_lef_cell]
    expect {[dict keys [dict get $library macros]] eq {qa_cell}}
    expect {[dict get $library sites qa_site] eq {line 9 class CORE symmetry Y size {0.460 2.380}}} [dict get $library sites qa_site]
    set macro [dict get $library macros qa_cell]
    expect {[dict get $macro class] eq {CORE SPACER}}
    expect {[dict get $macro site] eq "qa_site"}
    expect {[dict get $macro size] eq {0.920 2.380}}
    expect {[dict get $macro origin] eq {0.000 0.000}}
    expect {[dict get $macro foreign] eq {qa_cell 0.000 0.000}}
    expect {[dict get $macro symmetry] eq {X Y}}
    expect {[dict keys [dict get $macro pins]] eq {A VGND}}
    set pin [dict get $macro pins A]
    expect {[dict get $pin direction] eq "INPUT" && [dict get $pin use] eq "SIGNAL" && [dict get $pin port_count] == 2}
    set ports [list {li1 rect {0.085 0.995 0.255 1.325}} {li1 polygon {0.300 0.500 0.600 0.500 0.600 0.900 0.300 0.900}} \
        {met1 path {0.230 0.170 0.230 2.210} 0.140}]
    expect {[dict get $pin ports] eq $ports} [dict get $pin ports]
    expect {[dict get $macro pins VGND shape] eq "ABUTMENT"}
    expect {[dict get $macro obs] eq {{li1 rect {0.600 0.085 0.770 0.655}}}}
}

# every geometric number in file order with its line, the RECT that spans two lines at its first line
case qa_lef/cell_values {
    set values [dict get [qa::lef::read $qa_lef_cell] values]
    expect {[lrange $values 0 1] eq {{12 SIZE 0.460} {12 SIZE 2.380}}} [lrange $values 0 1]
    expect {[lrange $values 2 7] eq {{16 FOREIGN 0.000} {16 FOREIGN 0.000} {17 ORIGIN 0.000} {17 ORIGIN 0.000} {18 SIZE 0.920} {18 SIZE 2.380}}}
    expect {[lrange $values 8 11] eq {{28 RECT 0.085} {28 RECT 0.995} {28 RECT 0.255} {28 RECT 1.325}}} [lrange $values 8 11]
    set keywords [lsort -unique [lmap value $values {lindex $value 1}]]
    expect {$keywords eq {FOREIGN ORIGIN PATH POLYGON RECT SIZE WIDTH}} $keywords
    expect {[llength $values] == 2 + 6 + 4 + 8 + 1 + 4 + 4 + 4}
}

# FOREIGN's orientation is N when the statement gives none, and the point stays in foreign without it
case qa_lef/foreign_orient {
    set macro [dict get [qa::lef::read $qa_lef_cell] macros qa_cell]
    expect {[dict get $macro foreign_orient] eq "N"} [dict get $macro foreign_orient]
    set path [qa_lef_edited foreign_fs "FOREIGN qa_cell 0.000 0.000 ;" "FOREIGN qa_cell 0.000 0.000 FS ;"]
    set macro [dict get [qa::lef::read $path] macros qa_cell]
    expect {[dict get $macro foreign_orient] eq "FS"} [dict get $macro foreign_orient]
    expect {[dict get $macro foreign] eq {qa_cell 0.000 0.000}} [dict get $macro foreign]
    set path [qa_lef_edited foreign_name_only "FOREIGN qa_cell 0.000 0.000 ;" "FOREIGN qa_cell ;"]
    set macro [dict get [qa::lef::read $path] macros qa_cell]
    expect {[dict get $macro foreign] eq {qa_cell 0 0} && [dict get $macro foreign_orient] eq "N"} $macro
    set path [qa_lef_edited foreign_none "  FOREIGN qa_cell 0.000 0.000 ;\n" ""]
    set macro [dict get [qa::lef::read $path] macros qa_cell]
    expect {[dict get $macro foreign] eq "" && [dict get $macro foreign_orient] eq ""} $macro
    set path [qa_lef_edited foreign_garbled "FOREIGN qa_cell 0.000 0.000 ;" "FOREIGN qa_cell 0.000 0.000 FX ;"]
    expect_error "$path:16: FOREIGN has the orientation 'FX', which is not one of N S E W FN FS FE FW: FOREIGN qa_cell\
        0.000 0.000 FX ;" { qa::lef::read $path }
}

# Magic's LEF of every cell and our site
case qa_lef/ours {
    set paths [lsort [glob -nocomplain lef/*.lef]]
    expect {[llength $paths] > 1} "lef/ holds [llength $paths] files"
    foreach path $paths {
        set library [qa::lef::read $path]
        set cell [file rootname [file tail $path]]
        if {$cell eq "zr_site"} {
            expect {[dict get $library sites zr_site size] eq {0.460 2.380}}
            continue
        }
        expect {[dict keys [dict get $library macros]] eq [list $cell]} "$path: [dict keys [dict get $library macros]]"
        set macro [dict get $library macros $cell]
        expect {[dict get $macro site] eq "zr_site" && [lindex [dict get $macro size] 1] == 2.38} "$path: $macro"
        foreach pin {VGND VPWR} {
            expect {[dict exists $macro pins $pin]} "$path has no pin $pin"
        }
    }
}

# The hd library: 437 macros, as `grep -c '^MACRO ' sky130_fd_sc_hd.lef` counts them, and 22849 RECT statements,
# as `grep -c '^ *RECT '` counts lines and `grep -ow RECT | wc -l` counts words.
# The technology LEF defines the sites unithd (0.46 by 2.72) and unithddbl (0.46 by 5.44) and 25 fixed vias.
case qa_lef/hd {
    set root $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
    set library [qa::lef::read $root/lef/sky130_fd_sc_hd.lef]
    expect {[dict size [dict get $library macros]] == 437} [dict size [dict get $library macros]]
    set rects [lsearch -all -index 1 -exact [dict get $library values] RECT]
    expect {[llength $rects] == 4 * 22849} [llength $rects]
    set macro [dict get $library macros sky130_fd_sc_hd__inv_2]
    expect {[dict get $macro size] eq {1.380 2.720} && [dict get $macro site] eq "unithd"}
    expect {[dict get $library macros sky130_fd_sc_hd__fill_1 class] eq {CORE SPACER}}

    set technology [qa::lef::read $root/techlef/sky130_fd_sc_hd__nom.tlef]
    expect {[dict keys [dict get $technology sites]] eq {unithd unithddbl}}
    expect {[dict get $technology sites unithd size] eq {0.46 2.72}}
    expect {[dict get $technology sites unithddbl size] eq {0.46 5.44}}
    expect {[dict size [dict get $technology vias]] == 25}
    set via [list {mcon rect {-0.085 -0.085 0.085 0.085}} {li1 rect {-0.085 -0.085 0.085 0.085}} {met1 rect {-0.145 -0.115 0.145 0.115}}]
    expect {[dict get $technology vias L1M1_PR] eq $via} [dict get $technology vias L1M1_PR]
}

# missing and garbled files

case qa_lef/missing {
    expect_error "the LEF build/tests/qa_lef/nowhere.lef is not there" { qa::lef::read build/tests/qa_lef/nowhere.lef }
}

case qa_lef/macro_not_closed {
    set path [qa_lef_edited no_end_macro "END qa_cell\n" ""]
    expect_error "$path:51: MACRO qa_cell of line 14 is not closed by END qa_cell before this END LIBRARY: END LIBRARY" {
        qa::lef::read $path
    }
    set path [qa_lef_edited no_end_at_all "END qa_cell\nEND LIBRARY\n" ""]
    expect_error "$path:14: MACRO qa_cell is not closed by END qa_cell: MACRO qa_cell" { qa::lef::read $path }
}

case qa_lef/site_not_closed {
    set path [qa_lef_edited no_end_site "END qa_site\n" ""]
    expect_error "$path:13: SITE qa_site of line 9 is not closed by END qa_site before this MACRO: MACRO qa_cell" { qa::lef::read $path }
}

case qa_lef/pin_or_port_not_closed {
    set path [qa_lef_edited no_end_pin "  END A\n" ""]
    expect_error "$path:*: PIN A of line 22 is not closed by END A before this END VGND: END VGND" { qa::lef::read $path }
    set path [qa_lef_edited wrong_end_pin "  END A\n" "  END B\n"]
    expect_error "$path:37: PIN A of line 22 is not closed by END A before this END B: END B" { qa::lef::read $path }
}

case qa_lef/rect_count {
    set path [qa_lef_edited rect_three "RECT 0.600 0.085 0.770 0.655 ;" "RECT 0.600 0.085 0.770 ;"]
    expect_error "$path:49: RECT has 3 numbers, where it needs 4: RECT 0.600 0.085 0.770 ;" { qa::lef::read $path }
    set path [qa_lef_edited rect_five "RECT 0.600 0.085 0.770 0.655 ;" "RECT 0.600 0.085 0.770 0.655 0.800 ;"]
    expect_error "$path:49: RECT has 5 numbers, where it needs 4: *" { qa::lef::read $path }
}

case qa_lef/polygon_count {
    set path [qa_lef_edited polygon_odd "0.300 0.900 ;" "0.300 ;"]
    expect_error "$path:30: POLYGON has 7 numbers, where it needs an even count of 6 or more: *" { qa::lef::read $path }
    set path [qa_lef_edited polygon_four "POLYGON 0.300 0.500 0.600 0.500 0.600 0.900 0.300 0.900 ;" "POLYGON 0.300 0.500 0.600 0.500 ;"]
    expect_error "$path:30: POLYGON has 4 numbers, *" { qa::lef::read $path }
}

case qa_lef/word_for_number {
    set path [qa_lef_edited size_word "SIZE 0.920 BY 2.380" "SIZE 0.920 BY two"]
    expect_error "$path:18: SIZE of qa_cell has 'two' where a number must be: SIZE 0.920 BY two ;" { qa::lef::read $path }
    set path [qa_lef_edited rect_letter "RECT 0.085 0.995" "RECT 0.085 O.995"]
    expect_error "$path:28: RECT has 'O.995' where a number must be: RECT 0.085 O.995 0.255" { qa::lef::read $path }
    set path [qa_lef_edited width_letter "WIDTH 0.140 ;" "WIDTH 0.14O ;"]
    expect_error "$path:*: WIDTH has '0.14O' where a number must be: WIDTH 0.14O ;" { qa::lef::read $path }
}

# A statement with no ";" runs into the next one, which the reader must not take as its words.
case qa_lef/statement_not_ended {
    set path [qa_lef_edited class_open "CLASS CORE SPACER ;" "CLASS CORE SPACER"]
    expect_error "$path:15: CLASS has 'FOREIGN', which is not one of its words: CLASS CORE SPACER" { qa::lef::read $path }
    set path [qa_lef_edited size_open "SIZE 0.920 BY 2.380 ;" "SIZE 0.920 BY 2.380"]
    expect_error "$path:18: SIZE of qa_cell must be 'SIZE w BY h': *" { qa::lef::read $path }
    set path [qa_lef_edited port_rect_open "RECT 0.000 -0.240 0.920 0.240 ;" "RECT 0.000 -0.240 0.920 0.240"]
    expect_error "$path:44: the statement is not ended by \";\" before END: RECT 0.000 -0.240 0.920 0.240" { qa::lef::read $path }
    set path [qa_lef_edited obs_rect_open "RECT 0.600 0.085 0.770 0.655 ;" "RECT 0.600 0.085 0.770 0.655"]
    expect_error "$path:49: the statement is not ended by \";\": RECT 0.600 0.085 0.770 0.655" { qa::lef::read $path }
    set path [qa_lef_edited string_open {"END ; inside a string"} {"END ; inside a string}]
    expect_error "$path:21: a string is not closed on its line: *" { qa::lef::read $path }
}

case qa_lef/size_without_by {
    set path [qa_lef_edited size_by "SIZE 0.920 BY 2.380" "SIZE 0.920 2.380"]
    expect_error "$path:18: SIZE of qa_cell must be 'SIZE w BY h': SIZE 0.920 2.380 ;" { qa::lef::read $path }
}

case qa_lef/geometry_garbled {
    set path [qa_lef_edited rect_before_layer "    LAYER li1 ;\n      RECT 0.600" "      RECT 0.600"]
    expect_error "$path:*: RECT before any LAYER in OBS of qa_cell: *" { qa::lef::read $path }
    set path [qa_lef_edited unknown_shape "POLYGON 0.300" "CIRCLE 0.300"]
    expect_error "$path:30: CIRCLE is not a geometry statement, in PORT of A: *" { qa::lef::read $path }
    set path [qa_lef_edited iterate "RECT 0.600 0.085 0.770 0.655 ;" "RECT ITERATE 0.600 0.085 0.770 0.655 DO 2 BY 1 STEP 0.46 0 ;"]
    expect_error "$path:49: RECT ITERATE is not read by this reader: *" { qa::lef::read $path }
}

case qa_lef/stray_end {
    set path [qa_lef_edited stray_end "END LIBRARY" "END qa_other\nEND LIBRARY"]
    expect_error "$path:52: END qa_other closes no block: END qa_other" { qa::lef::read $path }
}

# A technology LEF: the lengths of LAYER blocks (PITCH, OFFSET, WIDTH, MINWIDTH and the distance of SPACING) go
# into values with their lines, and nothing else of a LAYER block does
set qa_lef_tech tests/cases/qa_grid/tech.lef

case qa_lef/tech_layer_values {
    set library [qa::lef::read $qa_lef_tech]
    expect {[dict keys [dict get $library sites]] eq {qa_site}}
    expect {[dict keys [dict get $library vias]] eq {L1M1_PR}}
    set layers [lmap value [dict get $library values] {
        expr {[lindex $value 1] in {PITCH OFFSET WIDTH MINWIDTH SPACING} ? $value : [continue]}
    }]
    set expected {
        {15 PITCH 0.46} {15 PITCH 0.34} {16 OFFSET 0.23} {16 OFFSET 0.17} {17 WIDTH 0.17}
        {26 WIDTH 0.17} {27 SPACING 0.19}
        {33 PITCH 0.34} {34 OFFSET 0.17} {35 WIDTH 0.14} {36 MINWIDTH 0.14} {37 SPACING 0.14} {38 SPACING 0.28}
        {53 SPACING 0.36} {53 SPACING 0.36}
    }
    expect {$layers eq [list {*}$expected]} $layers
    # the SPACINGTABLE's WIDTH rows and the string's END are not statements of the layer
    expect {[lsearch -index 0 [dict get $library values] 20] < 0} [dict get $library values]
}

case qa_lef/tech_layer_garbled {
    set ::qa_lef_cell $qa_lef_tech
    try {
        set path [qa_lef_edited pitch_empty "  PITCH 0.34 ;" "  PITCH ;"]
        expect_error "$path:33: PITCH gives no length: PITCH ;" { qa::lef::read $path }
        set path [qa_lef_edited pitch_word "  PITCH 0.34 ;" "  PITCH 0.34x ;"]
        expect_error "$path:33: PITCH has '0.34x' where a number must be: PITCH 0.34x ;" { qa::lef::read $path }
        set path [qa_lef_edited spacing_word "  SPACING 0.14 ;" "  SPACING wide ;"]
        expect_error "$path:37: SPACING has 'wide' where a number must be: *" { qa::lef::read $path }
        set path [qa_lef_edited width_open "  MINWIDTH 0.14 ;" "  MINWIDTH 0.14"]
        expect_error "$path:36: *MINWIDTH*" { qa::lef::read $path }
        set path [qa_lef_edited layer_open "END met1\n" ""]
        expect_error "$path:30: LAYER met1 is not closed by END met1: LAYER met1" { qa::lef::read $path }
    } finally {
        set ::qa_lef_cell tests/cases/qa_grid/cell.lef
    }
}
