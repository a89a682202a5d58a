# Magic batch: a tiny library whose fills carry their own taps (tiny_tap_1, tiny_fill_1, tiny_fill_2) as GDS and
# LEF in the current folder. TINY_FILL_TAP (um) is the x of tiny_fill_1's taps, and TINY_VGND_SHORT (um) takes
# that much off the right end of tiny_fill_1's VGND rail, 0 for the whole rail.
namespace eval tiny {
    variable width 0.46
    variable height 2.38
    variable nwell {1.19 2.38}
    variable nwell_beyond 0.19
    variable fill_tap $env(TINY_FILL_TAP)
    variable vgnd_short $env(TINY_VGND_SHORT)
}

source [file join [file dirname [info script]] tiny_draw.tcl]

# a cell of some sites with its boundary, n-well, p-well, rails and pins; vgnd_end is where its VGND rail stops
proc tiny::begin {name sites class vgnd_end} {
    variable width
    variable height
    variable nwell
    variable nwell_beyond
    set right [expr {$sites * $width}]
    load $name -silent
    select top cell
    erase *

    # the boundary is given in internal units, which must be the 5 nm grid
    units internal
    box values 0.000um 0.000um 0.005um 0.005um
    if {[box values] ne "0 0 1 1"} {
        error "Magic's internal unit is not 5 nm: [box values]"
    }
    property FIXED_BBOX "0 0 [expr {round($right / 0.005)}] [expr {round($height / 0.005)}]"
    property LEFclass $class
    property LEFsite tiny_site
    property LEFsymmetry "X Y"

    # the n-well reaches past the sides, so that a row's end still encloses its taps
    tiny::paint_rect nwell -$nwell_beyond [lindex $nwell 0] [expr {$right + $nwell_beyond}] [lindex $nwell 1]
    tiny::paint_rect pwell 0 0 $right [lindex $nwell 0]
    tiny::paint_rect metal1 0 -0.24 $vgnd_end 0.24
    tiny::pin VGND metal1 1 ground 0 -0.24 $vgnd_end 0.24 abutment
    tiny::paint_rect metal1 0 [expr {$height - 0.24}] $right [expr {$height + 0.24}]
    tiny::pin VPWR metal1 2 power 0 [expr {$height - 0.24}] $right [expr {$height + 0.24}] abutment
    return $right
}

# the well pins of a cell, over its taps at x
proc tiny::well_pins {x} {
    tiny::pin VNB pwell 3 ground [expr {$x - 0.085}] 0.315 [expr {$x + 0.085}] 0.865
    tiny::pin VPB nwell 4 power [expr {$x - 0.085}] 1.515 [expr {$x + 0.085}] 2.065
}

if {[catch {
    tiny::begin tiny_tap_1 1 "CORE WELLTAP" 0.46
    tiny::taps 0.23
    tiny::finish tiny_tap_1

    tiny::begin tiny_fill_1 1 "CORE SPACER" [expr {0.46 - $tiny::vgnd_short}]
    tiny::taps $tiny::fill_tap
    tiny::well_pins $tiny::fill_tap
    tiny::finish tiny_fill_1

    tiny::begin tiny_fill_2 2 "CORE SPACER" 0.92
    tiny::taps 0.23
    tiny::taps 0.69
    tiny::well_pins 0.23
    tiny::finish tiny_fill_2
} message]} {
    puts "TINY ERROR $message"
    exit 1
}
puts "TINY DONE"
exit 0
