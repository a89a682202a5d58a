# XOR acceptance of the configurations against the base block (fabric/xor.py)
source tech/zr_template.tcl
source fabric/viamap.tcl

set xor_python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set xor_folder [file join build tests xor]

proc xor_case {name} {
    return [file join $::xor_folder $name.gds]
}

# {exit status, stdout and stderr}; a tool that does not start at all is an error
proc xor_run {args} {
    if {![catch {exec $::xor_python fabric/xor.py {*}$args 2>@1} output options]} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "fabric/xor.py did not run: $output"
    }
    return [list [lindex $code 2] [regsub {\nchild process exited abnormally$} $output ""]]
}

proc expect_line {output pattern} {
    if {![regexp -line -- $pattern $output]} {
        error "no line matching '$pattern' in: $output"
    }
}

proc expect_exit {status output expected} {
    expect {$status == $expected} "exit $status, not $expected: $output"
}

set xor_mask_layers {{diff 65/20} {poly 66/20} {li1 67/20} {met1 68/20} {nsdm 93/44} {npc 95/20} {prBoundary 235/4}
                     {licon not wholly on poly}}

# every mask of the base compared and found empty, and neither contact layer nor pin or label among them
proc expect_equal {configuration} {
    lassign [xor_run [xor_case base] [xor_case $configuration]] status output
    expect_exit $status $output 0
    set path [regsub -all {\.} [xor_case $configuration] {\.}]
    if {![regexp -line "^$path: empty on \\d+ layers \\((.*)\\)\$" $output -> layers]} {
        error "no line saying that $configuration is empty: $output"
    }
    foreach layer $::xor_mask_layers {
        expect {[string first $layer $layers] >= 0} "$layer not compared: $output"
    }
    foreach layer {66/44 67/44 68/16 68/5} {
        expect {[string first $layer $layers] < 0} "$layer compared: $output"
    }
    expect_line $output {^xor: 1 configurations equal .*base\.gds on every mask}
    expect {![regexp {differs} $output]} $output
}

# the configuration named second differs on one layer, over the area given at the point given
proc expect_differs {base configuration layer area at} {
    lassign [xor_run [xor_case $base] [xor_case $configuration]] status output
    expect_exit $status $output 1
    set lines [regexp -all -inline -line {^.*differs from the base.*$} $output]
    expect {[llength $lines] == 1} "one differing layer expected: $output"
    set path [regsub -all {\.} [xor_case $configuration] {\.}]
    expect_line $output "^$path: [string map {( \\( ) \\) . \\.} "$layer differs from the base over $area um2, first at $at"]\$"
    expect_line $output "^xor: 1 of 1 configurations differ from .*$base\\.gds\$"
}

proc expect_input_error {pattern args} {
    lassign [xor_run {*}$args] status output
    expect_exit $status $output 2
    expect {[string match $pattern $output]} "'$output' does not match '$pattern'"
}

case xor/make_cases {
    file delete -force $xor_folder
    exec $xor_python tests/cases/xor/make_cases.py $xor_folder 2>@1
    foreach name {base same same_split poly_edge_5nm two_tops no_li1} {
        expect {[file size [xor_case $name]] > 0} "$name.gds was not written"
    }
}

case xor/equal_passes {
    expect_equal same
    expect_equal same_split
}

# a poly line's lower edge 0.005 um lower, over its width of 0.15 um: 0.15 x 0.005 = 0.00075 um2
case xor/poly_edge_one_grid_step {
    expect_differs base poly_edge_5nm "poly 66/20" 0.000750 "(0.690, 0.140)"
    expect_differs poly_edge_5nm base "poly 66/20" 0.000750 "(0.690, 0.140)"
}

# one database unit: 0.15 x 0.001 = 0.00015 um2
case xor/poly_edge_one_dbu {
    expect_differs base poly_edge_1nm "poly 66/20" 0.000150 "(0.690, 0.144)"
    expect_differs poly_edge_1nm base "poly 66/20" 0.000150 "(0.690, 0.144)"
}

# npc 0.3 um high moved 5 nm: a sliver at each end, 2 x 0.3 x 0.005 = 0.003 um2
case xor/npc_moved {
    expect_differs base npc_moved "npc 95/20" 0.003000 "(0.600, 1.000)"
}

# an extra nsdm box of 0.5 x 0.38 um
case xor/nsdm_extra {
    expect_differs base nsdm_extra "nsdm 93/44" 0.190000 "(0.000, 2.000)"
}

# psdm drawn in one file only, 2.76 x 1.38 um, in both orders
case xor/layer_in_one_file_only {
    expect_differs base psdm_added "psdm 94/20" 3.808800 "(0.000, 1.000)"
    expect_differs psdm_added base "psdm 94/20" 3.808800 "(0.000, 1.000)"
}

case xor/licon_added_passes {
    expect_equal licon_added
}

# a licon wholly on the pad passes with an edge on the pad's edge, and fails one database unit further out
case xor/licon_on_pad_edge_passes {
    expect_equal licon_on_pad_edge
}

case xor/licon_past_pad_edge_fails {
    expect_differs base licon_past_pad_edge "licon not wholly on poly" 0.028900 "(0.629, 1.080)"
}

case xor/mcon_added_passes {
    expect_equal mcon_added
}

case xor/pin_added_passes {
    expect_equal pin_added
}

case xor/label_added_passes {
    expect_equal label_added
}

# Source and drain licons belong to the base, so a configuration may only add licons, never take one away.
case xor/licon_removed_fails {
    lassign [xor_run [xor_case base] [xor_case licon_removed]] status output
    expect_exit $status $output 1
    expect_line $output {licon.* differs from the base}
}

# a licon on diffusion that the base does not have is not a gate contact
case xor/licon_added_on_diff_fails {
    lassign [xor_run [xor_case base] [xor_case licon_on_diff]] status output
    expect_exit $status $output 1
    expect_line $output {licon.* differs from the base}
}

# a licon on neither poly nor diffusion is not a gate contact either
case xor/licon_added_on_field_fails {
    lassign [xor_run [xor_case base] [xor_case licon_on_field]] status output
    expect_exit $status $output 1
    expect_line $output {licon.* differs from the base}
}

# A licon across a poly edge touches poly but is not wholly on it, so it is compared like one on diffusion.
case xor/licon_across_poly_onto_diff_fails {
    expect_differs base licon_across_poly_onto_diff "licon not wholly on poly" 0.028900 "(0.760, 0.370)"
}

case xor/licon_across_poly_onto_field_fails {
    expect_differs base licon_across_poly_onto_field "licon not wholly on poly" 0.028900 "(1.140, 1.080)"
}

case xor/missing_file {
    set missing [file join $xor_folder nothing.gds]
    expect_input_error "xor: $missing is not there" [xor_case base] $missing
    expect_input_error "xor: $missing is not there" $missing [xor_case base]
}

case xor/not_gds {
    expect_input_error "xor: *not_gds.gds can't be read as GDS: *" [xor_case base] [xor_case not_gds]
    expect_input_error "xor: *empty.gds can't be read as GDS: *" [xor_case base] [xor_case empty]
    expect_input_error "xor: *truncated.gds can't be read as GDS: *end-of-file*" [xor_case base] [xor_case truncated]
    expect_input_error "xor: *not_gds.gds can't be read as GDS: *" [xor_case not_gds] [xor_case base]
}

case xor/two_top_cells {
    expect_input_error "xor: *two_tops.gds has 2 top cells, not one" [xor_case base] [xor_case two_tops]
    expect_input_error "xor: *two_tops.gds has 2 top cells, not one" [xor_case two_tops] [xor_case base]
}

# the file keeps a li1 pin and label, which draw no li1
case xor/no_li1 {
    expect_input_error "xor: *no_li1.gds draws no li1 (67/20)" [xor_case base] [xor_case no_li1]
    expect_input_error "xor: *no_li1.gds draws no li1 (67/20)" [xor_case no_li1] [xor_case base]
}

case xor/database_units_differ {
    expect_input_error "xor: database units differ (0.001 and 0.0005 um)" [xor_case base] [xor_case fine_dbu]
}

case xor/usage {
    expect_input_error "usage: *" [xor_case base]
    expect_input_error "usage: *"
}

case xor/second_configuration_differs {
    lassign [xor_run [xor_case base] [xor_case same] [xor_case poly_edge_5nm]] status output
    expect_exit $status $output 1
    expect_line $output {^build/tests/xor/same\.gds: empty on \d+ layers }
    expect_line $output {^build/tests/xor/poly_edge_5nm\.gds: poly 66/20 differs from the base over 0\.000750 um2}
    expect {![regexp -line {^build/tests/xor/same\.gds: .*differs} $output]} $output
    expect_line $output {^xor: 1 of 2 configurations differ from build/tests/xor/base\.gds$}
}

# The built cells must be there, because the unit tests run after the views are built.
proc xor_built {cells} {
    foreach cell $cells {
        if {![file exists build/gds/$cell.gds]} {
            error "build/gds/$cell.gds is not there: build it with make views"
        }
    }
}

# every configuration of the frozen base against zr_base
case xor/real_cells {
    set description [viamap::read_description fabric/zr_base.tcl]
    set configurations [dict keys [dict get [dict merge {configurations {}} $description] configurations]]
    expect {[llength $configurations] > 0} "fabric/zr_base.tcl names no configuration"
    xor_built [list zr_base {*}$configurations]

    lassign [xor_run build/gds/zr_base.gds {*}[lmap cell $configurations {format build/gds/%s.gds $cell}]] status output
    expect_exit $status $output 0
    foreach cell $configurations {
        expect_line $output "^build/gds/$cell\\.gds: empty on \\d+ layers \\(.*\\)\$"
        foreach layer {{diff 65/20} {poly 66/20} {li1 67/20} {met1 68/20} {npc 95/20} {licon not wholly on poly}} {
            expect {[regexp -line "^build/gds/$cell\\.gds: empty on .*\\y$layer\\y" $output]} "$cell: $layer not compared: $output"
        }
    }
    expect_line $output "^xor: [llength $configurations] configurations equal build/gds/zr_base\\.gds on every mask"
}

# The lowest pad of G1 on the built inv_2 reaches one grid step lower, by a poly box under it. The nfet's poly
# is drawn at L = zr::nfet_l (0.17 um), centred on the gate line, so only the pad's overhang beside it is new,
# over (pad width - L) x 0.005 um2.
case xor/real_cell_poly_moved {
    xor_built {zr_base zr_inv_2}
    set description [viamap::read_description fabric/zr_base.tcl]
    expect {[dict get $description conductors G1 kind] eq "gate"} "G1 is no gate"
    set rects [dict get $description conductors G1 rects]
    expect {[llength $rects] >= 2} "G1 has no pad: $rects"

    lassign [lindex $rects 0] line_left - line_right -
    lassign [lindex [lsort -real -index 1 [lrange $rects 1 end]] 0] left bottom right top
    set nfet_left [expr {([zr::nm $line_left] + [zr::nm $line_right] - [zr::nm $zr::nfet_l]) / 2}]
    set nfet_right [expr {$nfet_left + [zr::nm $zr::nfet_l]}]
    expect {[zr::nm $left] < $nfet_left && [zr::nm $right] > $nfet_right} "G1's pad $left..$right does not overhang the nfet's poly"
    set below [format %.3f [expr {([zr::nm $bottom] - [zr::nm $zr::grid]) / 1000.0}]]

    exec $xor_python tests/cases/xor/make_cases.py $xor_folder build/gds/zr_inv_2.gds $left $below $right $bottom 2>@1
    lassign [xor_run build/gds/zr_base.gds [xor_case zr_inv_2_poly_moved]] status output
    expect_exit $status $output 1
    set area [format %.6f [expr {([zr::nm $right] - [zr::nm $left] - [zr::nm $zr::nfet_l]) * [zr::nm $zr::grid] / 1e6}]]
    set at [format "(%.3f, %s)" $left $below]
    expect_line $output "^build/tests/xor/zr_inv_2_poly_moved\\.gds: [string map {( \\( ) \\) . \\.} "poly 66/20 differs from the base over $area um2, first at $at"]\$"
    expect {[llength [regexp -all -inline -line {differs from the base} $output]] == 1} $output
}
