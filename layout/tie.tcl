# tie cells: an output device held on by a diode-connected device of the other type
source [file join [file dirname [info script]] zr.tcl]

# Drawn for HI: the nfet diode below holds the gate line at VGND and the pfet above pulls HI up. LO is the
# same drawing mirrored about the row's middle, so the pfet diode holds the gate high and the nfet pulls LO down.
proc zr::tie_cell {name output} {
    zr::begin_cell $name 3 [expr {$output eq "HI" ? "CORE TIEHIGH" : "CORE TIELOW"}]
    set mirror [expr {$output eq "LO"}]
    set w $zr::tie_w
    set l $zr::tie_l
    set x [zr::site_centre 1]
    set half [expr {$zr::licon_size / 2.0}]

    # devices, gate line
    set yn [zr::nfet_y $w]
    set yp [zr::pfet_y $w]
    zr::device nfet $x $yn $w $l
    zr::device pfet $x $yp $w $l
    set extension 0.13
    zr::paint_rect poly [expr {$x - $l / 2}] [expr {$yn + $w / 2 + $extension}] [expr {$x + $l / 2}] [expr {$yp - $w / 2 - $extension}]

    # source and drain columns, as the gencell places them
    set source [expr {$x - $l / 2 - $zr::gencell_gate_to_contact}]
    set drain [expr {$x + $l / 2 + $zr::gencell_gate_to_contact}]
    set li_bottom [expr {$zr::ndiff_bottom - $zr::gencell_li_beyond_diff}]
    set li_top [expr {$zr::ndiff_bottom + $w + $zr::gencell_li_beyond_diff}]

    # diode: source to its rail, drain to the gate contact
    set contact_y 1.10
    set pad_bottom [expr {$contact_y - $half - 0.08}]
    set pad_top [expr {$contact_y + $half + 0.08}]
    zr::tie_paint $mirror locali [expr {$source - $half}] $zr::edge_li [expr {$source + $half}] $li_bottom
    zr::rail_contact [expr {$mirror ? "VPWR" : "VGND"}] $source
    zr::tie_paint $mirror locali [expr {$drain - $half}] $li_top [expr {$drain + $half}] $pad_top
    zr::tie_paint $mirror locali [expr {$x - $half}] $pad_bottom [expr {$drain + $half}] $pad_top
    zr::tie_paint $mirror poly [expr {$x - $half - 0.05}] $pad_bottom [expr {$x + $half + 0.05}] $pad_top
    zr::tie_paint $mirror polycont [expr {$x - $half}] [expr {$contact_y - $half}] [expr {$x + $half}] [expr {$contact_y + $half}]

    # output device: source to its rail, drain to the pin point at site 2, track 5
    set top_li_top [expr {$zr::pdiff_top + $zr::gencell_li_beyond_diff}]
    zr::tie_paint $mirror locali [expr {$source - $half}] $top_li_top [expr {$source + $half}] [expr {$zr::row_height - $zr::edge_li}]
    zr::rail_contact [expr {$mirror ? "VGND" : "VPWR"}] $source
    set pin_x [zr::site_centre 2]
    set pin_y [expr {$zr::met1_offset + 5 * $zr::met1_pitch}]
    zr::tie_paint $mirror locali [expr {$drain - $half}] [expr {$pin_y - $half}] [expr {$pin_x + $half}] [expr {$pin_y + $half}]
    set y1 [zr::tie_y $mirror [expr {$pin_y - $half}]]
    set y2 [zr::tie_y $mirror [expr {$pin_y + $half}]]
    zr::pin $output locali 1 output signal [expr {$pin_x - $half}] [expr {min($y1, $y2)}] [expr {$pin_x + $half}] [expr {max($y1, $y2)}]

    zr::rail_pins 2 5
    zr::well_pins 3 4
}

proc zr::tie_y {mirror y} {
    return [expr {$mirror ? $zr::row_height - $y : $y}]
}

proc zr::tie_paint {mirror layer x1 y1 x2 y2} {
    set y1 [zr::tie_y $mirror $y1]
    set y2 [zr::tie_y $mirror $y2]
    zr::paint_rect $layer $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
}
