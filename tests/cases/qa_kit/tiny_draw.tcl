# drawing procs of the tiny test libraries, for Magic

proc tiny::um {value} {
    return [format %.3fum $value]
}

proc tiny::paint_rect {layer x1 y1 x2 y2} {
    box values [tiny::um $x1] [tiny::um $y1] [tiny::um $x2] [tiny::um $y2]
    paint $layer
}

proc tiny::pin {name layer index use x1 y1 x2 y2 {shape ""}} {
    box values [tiny::um $x1] [tiny::um $y1] [tiny::um $x2] [tiny::um $y2]
    label $name FreeSans 0.1um 0 0 0 c $layer
    select area label
    port make $index
    port class bidirectional
    port use $use
    if {$shape ne ""} {
        port shape $shape
    }
    select clear
}

# A P tap to VGND and an N tap to VPWR at x, each a contact in its diffusion with li1 and an mcon onto its rail,
# as zr_tap_1 draws them
proc tiny::taps {x} {
    set left [expr {$x - 0.085}]
    set right [expr {$x + 0.085}]
    tiny::paint_rect psubdiff $left 0.315 $right 0.865
    tiny::paint_rect psubdiffcont $left 0.505 $right 0.675
    tiny::paint_rect locali $left 0.085 $right 0.865
    tiny::paint_rect viali $left 0.095 $right 0.265
    tiny::paint_rect metal1 [expr {$x - 0.145}] 0 [expr {$x + 0.145}] 0.295
    tiny::paint_rect nsubdiff $left 1.515 $right 2.065
    tiny::paint_rect nsubdiffcont $left 1.705 $right 1.875
    tiny::paint_rect locali $left 1.515 $right 2.295
    tiny::paint_rect viali $left 2.115 $right 2.285
    tiny::paint_rect metal1 [expr {$x - 0.145}] 2.085 [expr {$x + 0.145}] 2.38
}

# saves the cell and writes its GDS and LEF into the current folder
proc tiny::finish {name} {
    select top cell
    save $name
    gds write $name
    lef write $name
}
