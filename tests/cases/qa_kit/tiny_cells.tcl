# Magic batch: the tiny test library (tiny_tap_1, tiny_fill_1, tiny_fill_2) as GDS and LEF in the current folder.
# TINY_NWELL_SHORT (um) takes that much off the right end of every cell's n-well, and TINY_RAIL_GAP 1 cuts the
# VPWR rail of tiny_fill_2 in two, 0.14 um apart, with its pin on the left piece.
namespace eval tiny {
    variable width 0.46
    variable height 2.38
    variable nwell {1.19 2.38}
    variable short $env(TINY_NWELL_SHORT)
    variable rail_gap $env(TINY_RAIL_GAP)
}

source [file join [file dirname [info script]] tiny_draw.tcl]

# a cell of some sites with its boundary, n-well, rails and rail pins; a fill has a p-well and well pins too
proc tiny::begin {name sites class} {
    variable width
    variable height
    variable nwell
    variable short
    variable rail_gap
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

    tiny::paint_rect nwell 0 [lindex $nwell 0] [expr {$right - $short}] [lindex $nwell 1]
    tiny::paint_rect metal1 0 -0.24 $right 0.24
    tiny::pin VGND metal1 1 ground 0 -0.24 $right 0.24 abutment
    if {$rail_gap && $name eq "tiny_fill_2"} {
        tiny::paint_rect metal1 0 [expr {$height - 0.24}] 0.39 [expr {$height + 0.24}]
        tiny::paint_rect metal1 0.53 [expr {$height - 0.24}] $right [expr {$height + 0.24}]
        tiny::pin VPWR metal1 2 power 0 [expr {$height - 0.24}] 0.39 [expr {$height + 0.24}] abutment
    } else {
        tiny::paint_rect metal1 0 [expr {$height - 0.24}] $right [expr {$height + 0.24}]
        tiny::pin VPWR metal1 2 power 0 [expr {$height - 0.24}] $right [expr {$height + 0.24}] abutment
    }
    if {$class eq "CORE SPACER"} {
        tiny::paint_rect pwell 0 0 $right [lindex $nwell 0]
        tiny::pin VNB pwell 3 ground 0.145 0 0.315 0.17
        tiny::pin VPB nwell 4 power 0.145 2.21 0.315 2.38
    }
    return $right
}

if {[catch {
    tiny::begin tiny_tap_1 1 "CORE WELLTAP"
    tiny::taps 0.23
    tiny::finish tiny_tap_1
    foreach {name sites} {tiny_fill_1 1 tiny_fill_2 2} {
        tiny::begin $name $sites "CORE SPACER"
        tiny::finish $name
    }
} message]} {
    puts "TINY ERROR $message"
    exit 1
}
puts "TINY DONE"
exit 0
