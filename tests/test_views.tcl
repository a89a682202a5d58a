# built GDS: mask hints given more than once in a cell all reach the GDS
source tech/zr_template.tcl

proc layer_rects {cell args} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set path [file join build gds $cell.gds]
    if {![file exists $path]} {
        error "$path is not built"
    }
    set rects {}
    foreach line [split [string trim [exec $python tests/layers.py $path {*}$args]] \n] {
        if {$line ne ""} {
            lappend rects [lrange $line 1 end]
        }
    }
    return $rects
}

case views/tap_implant_bands {
    set beyond $zr::implant_beyond
    set height $zr::row_height
    expect {[layer_rects zr_tap_1 93/44] eq [list [list 0.000 [format %.3f -$beyond] 0.460 [format %.3f $beyond]] [list 0.000 1.380 0.460 2.190]]} "tap nsdm [layer_rects zr_tap_1 93/44]"
    expect {[layer_rects zr_tap_1 94/20] eq [list [list 0.000 [format %.3f $beyond] 0.460 1.000] [list 0.000 2.190 0.460 [format %.3f [expr {$height + $beyond}]]]]} "tap psdm [layer_rects zr_tap_1 94/20]"
}

case views/base_npc_over_every_gate {
    set rects [layer_rects zr_base 95/20]
    expect {[llength $rects] == 3} "npc $rects"
    foreach cell {zr_inv_2 zr_buf_1 zr_nand2_1 zr_nor2_1 zr_aoi21_1} {
        expect {[layer_rects $cell 95/20] eq $rects} "$cell npc [layer_rects $cell 95/20]"
    }
}
