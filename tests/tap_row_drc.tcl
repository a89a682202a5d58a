# Magic: two zr_tap_1 at ZR_PITCH sites with diffusion on every site between them; prints the latch-up markers
source [file join [file dirname [info script]] .. layout zr.tcl]

set pitch $env(ZR_PITCH)
gds read [file join $zr::build gds zr_tap_1.gds]
load tap_row -silent
units internal
set span [expr {$pitch * $zr::site_width}]
zr::rect 0 0 0 0
getcell zr_tap_1 child 0 0
zr::rect $span 0 $span 0
getcell zr_tap_1 child 0 0

# diffusion between the taps, as far from them as a neighbour's diffusion may come
set left [expr {$zr::site_width + 0.315}]
set right [expr {$span - 0.315}]
lassign $zr::nwell bottom top
zr::paint_rect nwell 0 $bottom [expr {$span + $zr::site_width}] $top
zr::paint_rect ndiff $left $zr::ndiff_bottom $right [expr {$zr::ndiff_bottom + $zr::base_w}]
zr::paint_rect pdiff $left [expr {$zr::pdiff_top - $zr::base_w}] $right $zr::pdiff_top

select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
set latchup 0
set others 0
foreach {why boxes} [drc listall why] {
    if {[regexp {\(LU\.[23]\)} $why]} {
        incr latchup [llength $boxes]
    } else {
        incr others [llength $boxes]
        puts "OTHER $why"
    }
}
puts "STYLE [drc list style]"
puts "LATCHUP $latchup"
puts "OTHERS $others"
exit 0
