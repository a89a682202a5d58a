# zr_tap_1: N tap to VPWR in the nwell, P tap to VGND
source [file join [file dirname [info script]] .. zr.tcl]

zr::begin_cell zr_tap_1 1 "CORE WELLTAP" 1
set x [zr::site_centre 0]
set half [expr {$zr::licon_size / 2.0}]

# P tap
zr::paint_rect psubdiff [expr {$x - $half}] 0.315 [expr {$x + $half}] 0.865
zr::contact psubdiffcont $x 0.59
zr::paint_rect locali [expr {$x - $half}] $zr::edge_li [expr {$x + $half}] 0.865
zr::rail_contact VGND $x

# N tap
zr::paint_rect nsubdiff [expr {$x - $half}] 1.515 [expr {$x + $half}] 2.065
zr::contact nsubdiffcont $x 1.79
zr::paint_rect locali [expr {$x - $half}] 1.515 [expr {$x + $half}] [expr {$zr::row_height - $zr::edge_li}]
zr::rail_contact VPWR $x

zr::rail_pins 1 2
zr::end_cell
