# QA kit: GDS reader and the manufacturing-grid check
source qa/kit.tcl
source qa/grid.tcl
source tests/cases/qa_grid/gds_write.tcl

set qa_grid_template [dict create grid 0.005]

proc qa_grid_path {name} {
    set folder [file join build tests qa_grid]
    file mkdir $folder
    return [file join $folder $name]
}

# a GDS of one structure, top, holding the elements
proc qa_grid_gds {name elements args} {
    return [gds_write::file [qa_grid_path $name.gds] [list top $elements] {*}$args]
}

proc qa_grid_check {gds {lef {}}} {
    return [qa::grid::check $::qa_grid_template $gds $lef]
}

# the one finding of a check, whose place and text must match the patterns
proc qa_grid_one {findings where what} {
    expect {[llength $findings] == 1} "[llength $findings] findings: $findings"
    lassign [lindex $findings 0] place text
    expect {[string match $where $place]} "place '$place'"
    expect {[string match $what $text]} "text '$text'"
}

proc qa_grid_write {path bytes} {
    set handle [open $path wb]
    puts -nonewline $handle $bytes
    close $handle
    return $path
}

# a boundary with its second vertex at x
proc qa_grid_notch {x} {
    return [dict create kind boundary layer 68 datatype 20 xy [list 0 0 $x 0 170 340 0 340 0 0]]
}

# GDS reals

case qa_grid/real8_exact {
    expect {[qa::gds::real8 0x4110000000000000] == 1.0}
    expect {[qa::gds::real8 0xC110000000000000] == -1.0}
    expect {[qa::gds::real8 0x4080000000000000] == 0.5}
    expect {[qa::gds::real8 0x3E4189374BC6A7EF] == 0.001}
    expect {[qa::gds::real8 0] == 0.0}
    # 8 plus 1/8, 1/2, 3/2 and 1 of the last bit of a double, rounded to nearest and half to even
    expect {[qa::gds::real8 0x4180000000000001] == 8.0}
    expect {[qa::gds::real8 0x4180000000000004] == 8.0}
    expect {[qa::gds::real8 0x418000000000000C] == 8.0 + 2.0 ** -48}
    expect {[qa::gds::real8 0x4180000000000008] == 8.0 + 2.0 ** -49}
    foreach value {0.001 1e-9 90.0 0.1 -2.5} {
        binary scan [gds_write::real8 $value] Wu word
        expect {[qa::gds::real8 $word] == $value} "$value reads back as [qa::gds::real8 $word]"
    }
}

case qa_grid/read_elements {
    set path [gds_write::file [qa_grid_path elements.gds] [list top [list \
        [gds_write::rect 68 20 0 0 170 340] \
        [dict create kind path layer 67 datatype 20 width 170 pathtype 4 bgnextn 5 endextn 10 xy {0 0 460 0}] \
        [dict create kind text layer 68 datatype 5 xy {85 170} string A] \
        [dict create kind sref sname sub xy {460 0} angle 90.0 strans 32768] \
        [dict create kind aref sname sub colrow {3 2} xy {0 0 1380 0 0 4760}] \
        [dict create kind box layer 235 datatype 4 xy {0 0 5 0 5 5 0 5 0 0}]] \
        sub [list [gds_write::rect 66 20 0 0 5 5]]]]
    set library [qa::gds::read $path]
    expect {[dict get $library dbu_um] == 0.001}
    expect {[qa::gds::structure_names $path] eq {top sub}}
    set top [dict get $library structures top]
    expect {[lmap element $top {dict get $element kind}] eq {boundary path text sref aref box}}
    expect {[dict get [lindex $top 0] xy] eq {0 0 170 0 170 340 0 340 0 0}}
    expect {[dict get [lindex $top 1] width] == 170 && [dict get [lindex $top 1] endextn] == 10}
    expect {[dict get [lindex $top 2] string] eq "A" && [dict get [lindex $top 2] datatype] == 5}
    expect {[dict get [lindex $top 3] sname] eq "sub" && [dict get [lindex $top 3] angle] == 90.0}
    expect {[dict get [lindex $top 4] colrow] eq {3 2}}
    expect {[llength [dict get $library structures sub]] == 1}
}

# one database unit off the grid, both ways, and on it

case qa_grid/vertex_one_dbu {
    qa_grid_one [qa_grid_check [qa_grid_gds notch_171 [list [qa_grid_notch 171]]]] \
        "top in notch_171.gds layer 68/20" "1 vertex off the 0.005 um grid (5 database units), the first at (0.171, 0) um"
    qa_grid_one [qa_grid_check [qa_grid_gds notch_169 [list [qa_grid_notch 169]]]] "top in notch_169.gds layer 68/20" "*(0.169, 0) um"
    expect {[qa_grid_check [qa_grid_gds notch_170 [list [qa_grid_notch 170]]]] eq {}}
}

# one finding per structure and layer, with the count of its off-grid vertices, a closing point not counted again
case qa_grid/one_finding_per_layer {
    set path [qa_grid_gds layers [list [qa_grid_notch 171] [gds_write::rect 68 20 1 0 171 340] [gds_write::rect 67 20 0 0 170 341]]]
    set findings [qa_grid_check $path]
    expect {[llength $findings] == 2} $findings
    expect {[string match "top in layers.gds layer 68/20" [lindex $findings 0 0]]}
    expect {[string match "5 vertices off * the first at (0.171, 0) um" [lindex $findings 0 1]]} [lindex $findings 0 1]
    expect {[string match "top in layers.gds layer 67/20" [lindex $findings 1 0]]}
    expect {[string match "2 vertices off * the first at (0.17, 0.341) um" [lindex $findings 1 1]]} [lindex $findings 1 1]
}

case qa_grid/two_structures_both_orders {
    set off [list [qa_grid_notch 171]]
    set on [list [qa_grid_notch 170]]
    set first [gds_write::file [qa_grid_path off_first.gds] [list bad $off good $on]]
    qa_grid_one [qa_grid_check $first] "bad in off_first.gds layer 68/20" "1 vertex*"
    set second [gds_write::file [qa_grid_path off_second.gds] [list good $on bad $off]]
    qa_grid_one [qa_grid_check $second] "bad in off_second.gds layer 68/20" "1 vertex*"
}

case qa_grid/text_one_dbu {
    qa_grid_one [qa_grid_check [qa_grid_gds text_off [list [dict create kind text layer 64 datatype 5 xy {230 2336} string VPB]]]] \
        "top in text_off.gds layer 64/5" "1 vertex * (0.23, 2.336) um"
    expect {[qa_grid_check [qa_grid_gds text_on [list [dict create kind text layer 64 datatype 5 xy {230 2335} string VPB]]]] eq {}}
}

case qa_grid/sref_one_dbu {
    set sub [list [gds_write::rect 66 20 0 0 5 5]]
    foreach {name xy} {sref_x {1 0} sref_y {0 -1}} {
        set path [gds_write::file [qa_grid_path $name.gds] [list top [list [dict create kind sref sname sub xy $xy]] sub $sub]]
        qa_grid_one [qa_grid_check $path] "top in $name.gds" "1 reference point off the 0.005 um grid*"
    }
    set path [gds_write::file [qa_grid_path sref_on.gds] [list top [list [dict create kind sref sname sub xy {5 -5}]] sub $sub]]
    expect {[qa_grid_check $path] eq {}}
}

# An aref of 3 columns and 2 rows at 460 by 2380 dbu, its origin one dbu off: its three XY points and the
# five lattice points other than the origin are off.
case qa_grid/aref_origin_one_dbu {
    set sub [list [gds_write::rect 66 20 0 0 5 5]]
    set path [gds_write::file [qa_grid_path aref_origin.gds] \
        [list top [list [dict create kind aref sname sub colrow {3 2} xy {1 0 1381 0 1 4760}]] sub $sub]]
    qa_grid_one [qa_grid_check $path] "top in aref_origin.gds" "8 reference points off * the first at (0.001, 0) um"
    set path [gds_write::file [qa_grid_path aref_on.gds] \
        [list top [list [dict create kind aref sname sub colrow {3 2} xy {0 0 1380 0 0 4760}]] sub $sub]]
    expect {[qa_grid_check $path] eq {}}
}

# A column pitch of 461 dbu: the corner point (1383, 0) and the lattice points of columns 1 and 2 in both rows
# are off. Then a row pitch of 2381 dbu, with the corner point (0, 4762) and the second row's three points off.
case qa_grid/aref_pitch_one_dbu {
    set sub [list [gds_write::rect 66 20 0 0 5 5]]
    set path [gds_write::file [qa_grid_path aref_column.gds] \
        [list top [list [dict create kind aref sname sub colrow {3 2} xy {0 0 1383 0 0 4760}]] sub $sub]]
    qa_grid_one [qa_grid_check $path] "top in aref_column.gds" "5 reference points off * the first at (1.383, 0) um"
    set path [gds_write::file [qa_grid_path aref_row.gds] \
        [list top [list [dict create kind aref sname sub colrow {3 2} xy {0 0 1380 0 0 4762}]] sub $sub]]
    qa_grid_one [qa_grid_check $path] "top in aref_row.gds" "4 reference points off * the first at (0, 4.762) um"
}

# A lattice of 1000 by 1000 at a column pitch of 461 dbu is counted, not visited: four columns in five are off
# in every row, and the corner point (461000, 0) is on.
case qa_grid/aref_large_count {
    set sub [list [gds_write::rect 66 20 0 0 5 5]]
    set path [gds_write::file [qa_grid_path aref_large.gds] \
        [list top [list [dict create kind aref sname sub colrow {1000 1000} xy {0 0 461000 0 0 2380000}]] sub $sub]]
    qa_grid_one [qa_grid_check $path] "top in aref_large.gds" "800000 reference points off * the first at (0.461, 0) um"
}

# the off-grid lattice points of an aref, each visited: point (i, j) times C R is an integer
proc qa_grid_lattice_visited {xy columns rows step} {
    lassign $xy x0 y0 x1 y1 x2 y2
    set scale [expr {$columns * $rows}]
    set off 0
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set x [expr {$x0 * $scale + $i * ($x1 - $x0) * $rows + $j * ($x2 - $x0) * $columns}]
            set y [expr {$y0 * $scale + $i * ($y1 - $y0) * $rows + $j * ($y2 - $y0) * $columns}]
            if {$x % ($step * $scale) || $y % ($step * $scale)} {
                incr off
            }
        }
    }
    return $off
}

# Skewed lattices whose pitches are not whole dbu, counted both ways. The XY points are counted apart from the
# lattice, and the origin once.
case qa_grid/aref_count_against_visit {
    set sub [list [gds_write::rect 66 20 0 0 5 5]]
    foreach {xy colrow} {
        {3 -2 1406 301 -88 2998} {7 11}  {0 0 1381 7 12 4760} {3 2}  {5 5 62 17 5 905} {6 9}  {0 0 2 0 0 7} {10 14}
        {0 0 100 0 0 100} {4 4}
    } {
        set path [gds_write::file [qa_grid_path aref_skew.gds] \
            [list top [list [dict create kind aref sname sub colrow $colrow xy $xy]] sub $sub]]
        set visited [qa_grid_lattice_visited $xy {*}$colrow 5]
        set written 0
        foreach {x y} $xy {
            if {$x % 5 || $y % 5} {
                incr written
            }
        }
        if {[lindex $xy 0] % 5 || [lindex $xy 1] % 5} {
            incr visited -1
        }
        set findings [qa_grid_check $path]
        if {$visited + $written == 0} {
            expect {$findings eq {}} $findings
        } else {
            qa_grid_one $findings "top in aref_skew.gds" "[expr {$visited + $written}] reference points off *"
        }
    }
}

case qa_grid/placement_turned_or_scaled {
    set sub [list [gds_write::rect 66 20 0 0 5 5]]
    set path [gds_write::file [qa_grid_path turned_90.gds] \
        [list top [list [dict create kind sref sname sub xy {0 0} angle 90.0 mag 2.0]] sub $sub]]
    expect {[qa_grid_check $path] eq {}}
    set path [gds_write::file [qa_grid_path turned_45.gds] [list top [list [dict create kind sref sname sub xy {0 0} angle 45.0]] sub $sub]]
    qa_grid_one [qa_grid_check $path] "top in turned_45.gds" "1 placement turned off a multiple of 90 degrees, the first by 45 degrees"
    set path [gds_write::file [qa_grid_path scaled_half.gds] [list top [list [dict create kind sref sname sub xy {0 0} mag 0.5]] sub $sub]]
    qa_grid_one [qa_grid_check $path] "top in scaled_half.gds" "1 placement scaled by other than a whole number, the first by 0.5"
}

# A path's edges lie half its width from its centre line: 170 dbu keeps them on the 5 dbu grid, 175 does not.
case qa_grid/path_width {
    set path [qa_grid_gds path_170 [list [dict create kind path layer 68 datatype 20 width 170 xy {0 170 920 170}]]]
    expect {[qa_grid_check $path] eq {}}
    set path [qa_grid_gds path_175 [list [dict create kind path layer 68 datatype 20 width 175 xy {0 170 920 170}]]]
    qa_grid_one [qa_grid_check $path] "top in path_175.gds layer 68/20" "1 path width not a multiple of two grid steps, the first 0.175 um"
    set path [qa_grid_gds path_extended [list [dict create kind path layer 68 datatype 20 width 170 pathtype 4 bgnextn 5 endextn 6 \
        xy {0 170 920 170}]]]
    qa_grid_one [qa_grid_check $path] "top in path_extended.gds layer 68/20" "1 path end extension off the grid, the first 0.006 um"
    set path [qa_grid_gds path_round [list [dict create kind path layer 68 datatype 20 width 170 pathtype 1 xy {0 170 920 170}]]]
    qa_grid_one [qa_grid_check $path] "top in path_round.gds layer 68/20" "1 path with round ends, which have no vertices on the grid, the first 0.17 um wide"
}

# 0.005 um is 10 units of 0.0005 um, and 2.5 units of 0.002 um
case qa_grid/database_unit {
    set path [qa_grid_gds half_nm [list [qa_grid_notch 345]] 0.0005]
    expect {[dict get [qa::gds::read $path] dbu_um] == 0.0005}
    qa_grid_one [qa_grid_check $path] "top in half_nm.gds layer 68/20" "1 vertex off the 0.005 um grid (10 database units), the first at (0.1725, 0) um"
    expect {[qa_grid_check [qa_grid_gds half_nm_on [list [qa_grid_notch 340]] 0.0005]] eq {}}
    set path [qa_grid_gds two_nm [list [qa_grid_notch 170]] 0.002]
    expect_error "*two_nm.gds: the grid of 0.005 um is 2.5 database units of 0.002 um, not a whole number" { qa_grid_check $path }
}

# broken and missing GDS files

case qa_grid/gds_missing {
    file delete [qa_grid_path nowhere.gds]
    expect_error "the GDS *nowhere.gds is not there" { qa::gds::read [qa_grid_path nowhere.gds] }
    expect_error "the GDS *nowhere.gds is not there" { qa_grid_check [qa_grid_path nowhere.gds] }
}

case qa_grid/gds_cut_short {
    set bytes [gds_write::bytes [list top [list [qa_grid_notch 170]]]]
    set size [string length $bytes]
    # inside the ENDLIB record's header, inside the last XY record, and with no ENDLIB at all
    set path [qa_grid_write [qa_grid_path cut_header.gds] [string range $bytes 0 end-2]]
    expect_error "*cut_header.gds: byte [expr {$size - 4}]: the file is cut short*" { qa::gds::read $path }
    set path [qa_grid_write [qa_grid_path cut_xy.gds] [string range $bytes 0 end-20]]
    expect_error "*cut_xy.gds: byte *: the file is cut short inside a XY record of 44 bytes*" { qa::gds::read $path }
    set path [gds_write::file [qa_grid_path no_endlib.gds] [list top [list [qa_grid_notch 170]]] 0.001 units]
    expect_error "*no_endlib.gds: byte [expr {$size - 4}]: the file is cut short, with no ENDLIB*" { qa::gds::read $path }
    expect_error "*cut short*" { qa_grid_check $path }
}

case qa_grid/gds_garbled {
    set path [gds_write::file [qa_grid_path no_units.gds] [list top [list [qa_grid_notch 170]]] 0.001 endlib]
    expect_error "*no_units.gds: byte *: the library has no UNITS record" { qa::gds::read $path }

    # an XY record of three numbers
    set bytes [gds_write::bytes [list top [list [qa_grid_notch 170]]]]
    set odd [binary format SucucuIII 16 16 3 0 0 170]
    set at [string first [binary format Sucucu 44 16 3] $bytes]
    set path [qa_grid_write [qa_grid_path odd_xy.gds] [string replace $bytes $at [expr {$at + 43}] $odd]]
    expect_error "*odd_xy.gds: byte $at: the XY record holds 3 numbers, an odd count" { qa::gds::read $path }

    # a LAYER record of 8 bytes, and a record of an odd length
    set at [string first [binary format Sucucu 6 13 2] $bytes]
    set path [qa_grid_write [qa_grid_path long_layer.gds] [string replace $bytes $at [expr {$at + 5}] [binary format SucucuI 8 13 2 68]]]
    expect_error "*long_layer.gds: byte $at: the LAYER record has a length of 8 bytes, which doesn't fit its data" { qa::gds::read $path }
    set path [qa_grid_write [qa_grid_path odd_length.gds] [string replace $bytes $at [expr {$at + 1}] [binary format Su 7]]]
    expect_error "*odd_length.gds: byte $at: the LAYER record has a length of 7 bytes, which doesn't fit a record" { qa::gds::read $path }
}

# LEF values

case qa_grid/lef_one_nm {
    set path [qa_grid_path one_nm.lef]
    foreach {value off} {0.171 1 0.170 0 0.169 1 -0.171 1 -0.240 0 0.1705 1 0.1700004 0 0.1700006 1 1.7e-1 0 1.71E-1 1 09 0 .17 0} {
        qa_grid_write $path "MACRO m\n  SIZE 0.460 BY 2.720 ;\n  OBS\n    LAYER li1 ;\n      RECT 0.000 0.000 $value 0.340 ;\n  END\nEND m\n"
        set findings [qa_grid_check {} [list $path]]
        if {$off} {
            qa_grid_one $findings "*one_nm.lef:5" "RECT $value off the 0.005 um grid"
        } else {
            expect {$findings eq {}} "$value: $findings"
        }
    }
}

# one finding per line, naming each off value
case qa_grid/lef_every_keyword {
    set findings [qa_grid_check {} [list tests/cases/qa_grid/off.lef]]
    set expected {
        5 {SIZE 0.461}  9 {FOREIGN -0.001}  10 {ORIGIN 0.001}  11 {SIZE 2.381}  17 {RECT 0.171}  18 {POLYGON 0.9005}
        20 {WIDTH 0.141}  21 {PATH -0.231}  26 {RECT 0.6551}
    }
    expect {[llength $findings] == [dict size $expected]} $findings
    foreach finding $findings {expected_line expected_text} $expected {
        expect {[lindex $finding 0] eq "tests/cases/qa_grid/off.lef:$expected_line"} $finding
        expect {[lindex $finding 1] eq "$expected_text off the 0.005 um grid"} $finding
    }
    expect {[qa_grid_check {} [list tests/cases/qa_grid/cell.lef]] eq {}}
}

case qa_grid/lef_missing_or_garbled {
    expect_error "the LEF *nowhere.lef is not there" { qa_grid_check {} [list [qa_grid_path nowhere.lef]] }
    set path [qa_grid_write [qa_grid_path garbled.lef] "MACRO m\n  SIZE 0.460 BY 2.720 ;\n  OBS\n    LAYER li1 ;\n      RECT 0 0 0.17 ;\n  END\nEND m\n"]
    expect_error "*garbled.lef:5: RECT has 3 numbers*" { qa_grid_check {} [list $path] }
}

# files that hold nothing to check
case qa_grid/nothing_to_check {
    set path [gds_write::file [qa_grid_path empty.gds] {}]
    expect {[dict get [qa::gds::read $path] structures] eq {}}
    expect_error "the GDS *empty.gds holds no structure, so there is nothing to check" { qa_grid_check $path }
    set path [qa_grid_write [qa_grid_path empty.lef] "VERSION 5.7 ;\nEND LIBRARY\n"]
    expect_error "the LEF *empty.lef holds no geometric value, so there is nothing to check" { qa_grid_check {} [list $path] }
    set path [qa_grid_write [qa_grid_path zero.lef] ""]
    expect_error "the LEF *zero.lef holds no geometric value*" { qa_grid_check {} [list $path] }
}

# a grid of half a nm can't be compared in whole nm, and a check with no grid or no input can't run
case qa_grid/grid_not_usable {
    expect_error "*grid of 0.0005 um is not a whole number of nm*" {
        qa::grid::check [dict create grid 0.0005] {} [list tests/cases/qa_grid/cell.lef]
    }
    expect_error "*grid '0' is not a positive number*" { qa::grid::check [dict create grid 0] {} [list tests/cases/qa_grid/cell.lef] }
    expect_error "the template gives no grid" { qa::grid::check [dict create site_width 0.46] {} [list tests/cases/qa_grid/cell.lef] }
    expect_error "the grid check was given no GDS and no LEF" { qa::grid::check $::qa_grid_template {} {} }
}

# our own library

proc qa_grid_ours {} {
    if {![file isdirectory build/gds]} {
        error "build/gds is missing: run make views first"
    }
    set gds {}
    set lef {}
    foreach path [lsort [glob -nocomplain lef/*.lef]] {
        lappend lef $path
        set cell [file rootname [file tail $path]]
        if {$cell eq "zr_site"} {
            continue
        }
        if {![file exists build/gds/$cell.gds]} {
            error "build/gds/$cell.gds is missing: run make views first"
        }
        lappend gds build/gds/$cell.gds
    }
    if {![llength $gds]} {
        error "lef/ holds no cell LEF"
    }
    return [list $gds $lef]
}

case qa_grid/ours_on_grid {
    lassign [qa_grid_ours] gds lef
    set findings [qa::grid::check [qa::read_template tech/zr_template.tcl] $gds $lef]
    expect {$findings eq {}} "[llength $findings] findings, the first [join [lrange $findings 0 2] {; }]"
}

# The hd library read whole. KLayout (klayout.db.Layout.read on the same file) counts 446 cells, 41949 boxes and
# 7131 polygons (the boundaries), 872 paths, 6143 texts and 7 instances, none of them arrays.
case qa_grid/hd_gds_counts {
    set library [qa::gds::read $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds]
    expect {[dict get $library dbu_um] == 0.001}
    expect {[dict size [dict get $library structures]] == 446} [dict size [dict get $library structures]]
    set counts [dict create]
    dict for {name elements} [dict get $library structures] {
        foreach element $elements {
            dict incr counts [dict get $element kind]
        }
    }
    expect {[dict get $counts boundary] == 41949 + 7131} $counts
    expect {[dict get $counts path] == 872} $counts
    expect {[dict get $counts text] == 6143} $counts
    expect {[dict get $counts sref] == 7 && ![dict exists $counts aref]} $counts
}

# the planted fault: one vertex one dbu off, the rest of the file byte for byte as built

proc qa_grid_elements {library} {
    set numbers {}
    dict for {name elements} [dict get $library structures] {
        foreach element $elements {
            lappend numbers {*}[dict get $element xy]
        }
    }
    return $numbers
}

case qa_grid/fault_off_grid {
    lassign [qa_grid_ours] gds lef
    set folder [scratch qa_grid fault]
    set built build/gds/zr_inv_2.gds
    set copy [file join $folder zr_inv_2.gds]
    file copy $built $copy
    exec tclsh tests/faults/off_grid.tcl $copy

    expect {[file size $copy] == [file size $built]}
    set handle [open $built rb]
    set before [read $handle]
    close $handle
    set handle [open $copy rb]
    set after [read $handle]
    close $handle
    set changed {}
    for {set at 0} {$at < [string length $before]} {incr at} {
        if {[string index $before $at] ne [string index $after $at]} {
            lappend changed $at
        }
    }
    expect {[llength $changed] >= 1 && [lindex $changed end] - [lindex $changed 0] < 4} "bytes changed at $changed"

    set old [qa_grid_elements [qa::gds::read $built]]
    set new [qa_grid_elements [qa::gds::read $copy]]
    set moved {}
    foreach a $old b $new {
        if {$a != $b} {
            lappend moved [expr {$b - $a}]
        }
    }
    expect {$moved eq {1}} "numbers moved by $moved"

    set template [qa::read_template tech/zr_template.tcl]
    set found [qa::grid::check $template [list $copy] {}]
    set known [qa::grid::check $template [list $built] {}]
    set extra {}
    foreach finding $found {
        if {$finding ni $known} {
            lappend extra $finding
        }
    }
    qa_grid_one $extra "zr_inv_2 in zr_inv_2.gds layer 64/20" "1 vertex off the 0.005 um grid*"
}

case qa_grid/fault_cannot_move {
    set folder [scratch qa_grid fault_cannot]
    set failed [catch {exec tclsh tests/faults/off_grid.tcl [file join $folder nowhere.gds]} output]
    expect {$failed && [string match "*is not there*" $output]} $output
    set path [gds_write::file [file join $folder labels.gds] [list top [list [dict create kind text layer 68 datatype 5 xy {0 0} string A]]]]
    set failed [catch {exec tclsh tests/faults/off_grid.tcl $path} output]
    expect {$failed && [string match "*holds no boundary on datatype 20*" $output]} $output
}

# LAYER blocks of a technology LEF

# a copy of a file with each exact text, found once, replaced
proc qa_grid_edited {source name args} {
    set handle [open $source]
    set text [read $handle]
    close $handle
    foreach {from to} $args {
        set at [string first $from $text]
        if {$at < 0 || [string first $from $text [expr {$at + 1}]] >= 0} {
            error "the edit '$from' is not found exactly once in $source"
        }
        set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    }
    set path [qa_grid_path $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# the line of the first text in a file
proc qa_grid_line_of {path text} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set number [lsearch -glob $lines "*$text*"]
    if {$number < 0} {
        error "$path holds no '$text'"
    }
    return [expr {$number + 1}]
}

# met1's PITCH 0.34 of the hd technology LEF made 0.3425, as the review did
case qa_grid/lef_hd_pitch {
    set tlef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
    expect {[qa_grid_check {} [list $tlef]] eq {}}
    set path [qa_grid_edited $tlef hd_pitch.tlef "LAYER met1\n  TYPE ROUTING ;\n  DIRECTION HORIZONTAL ;\n\n  PITCH 0.34 ;" \
        "LAYER met1\n  TYPE ROUTING ;\n  DIRECTION HORIZONTAL ;\n\n  PITCH 0.3425 ;"]
    set line [qa_grid_line_of $path "PITCH 0.3425"]
    qa_grid_one [qa_grid_check {} [list $path]] "$path:$line" "PITCH 0.3425 off the 0.005 um grid"
}

# each length of a LAYER block one nm off the grid, in a small technology LEF, gives one finding at its line
case qa_grid/lef_layer_keywords {
    set source tests/cases/qa_grid/tech.lef
    expect {[qa_grid_check {} [list $source]] eq {}}
    foreach {name from to off} {
        pitch_second "PITCH 0.46 0.34 ;" "PITCH 0.46 0.341 ;" "PITCH 0.341"
        offset "OFFSET 0.17 ;" "OFFSET 0.171 ;" "OFFSET 0.171"
        width "\n  WIDTH 0.14 ;" "\n  WIDTH 0.139 ;" "WIDTH 0.139"
        minwidth "MINWIDTH 0.14 ;" "MINWIDTH 0.141 ;" "MINWIDTH 0.141"
        spacing "SPACING 0.19 ;" "SPACING 0.191 ;" "SPACING 0.191"
        spacing_range "SPACING 0.28 RANGE" "SPACING 0.281 RANGE" "SPACING 0.281"
    } {
        set path [qa_grid_edited $source $name.lef $from $to]
        qa_grid_one [qa_grid_check {} [list $path]] "$path:[qa_grid_line_of $path [string trim $to]]" "$off off the 0.005 um grid"
    }
}

# Lengths that the reader does not keep yet: a SPACINGTABLE's spacing, a cut layer's ENCLOSURE, and a VIARULE's
# RECT and SPACING. Each is a length of the masks. (A RANGE's widths are thresholds, as hd's 3.001, and are left out.)
case qa_grid/lef_layer_other_lengths {
    set source tests/cases/qa_grid/tech.lef
    set missed {}
    foreach {name from to} {
        table "WIDTH 0 0.17 ;" "WIDTH 0 0.171 ;"
        enclosure "ENCLOSURE ABOVE 0.03 0.06 ;" "ENCLOSURE ABOVE 0.031 0.06 ;"
        viarule_rect "  RECT -0.085 -0.085 0.085 0.085 ;\n  SPACING" "  RECT -0.086 -0.085 0.085 0.085 ;\n  SPACING"
        viarule_spacing "SPACING 0.36 BY 0.36 ;" "SPACING 0.361 BY 0.36 ;"
    } {
        set path [qa_grid_edited $source $name.lef $from $to]
        if {[llength [qa_grid_check {} [list $path]]] != 1} {
            lappend missed $name
        }
    }
    expect {![llength $missed]} "no finding for: $missed"
}
