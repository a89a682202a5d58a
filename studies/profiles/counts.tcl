# Edge profiles of sky130_fd_sc_hd under other rules than the kit's: tclsh studies/profiles/counts.tcl MARGIN LITERAL
# MARGIN (nm) is added to every spacing rule; LITERAL 1 gives every type the largest spacing rule from every side.
# It reads the cells and spacings that `make qa-hd` leaves in build/qa/sky130_fd_sc_hd.
cd [file join [file dirname [info script]] .. ..]
foreach part {kit mag profiles lef} {
    source qa/$part.tcl
}
lassign $argv margin literal
if {![string is integer -strict $margin] || $literal ni {0 1}} {
    puts stderr "usage: tclsh studies/profiles/counts.tcl MARGIN LITERAL"
    exit 2
}
set run build/qa/sky130_fd_sc_hd

# Magic's spacings, the larger of each two orders, as the kit takes them
set spacing [dict create]
foreach line [split [qa::slurp [file join $run spacing spacing.log]] \n] {
    if {[regexp {^QA SPACING (\S+) (\S+) (\d+)$} $line -> first second distance]} {
        dict set spacing [list $first $second] [expr {$distance * 5}]
    }
}
if {![dict size $spacing]} {
    error "no spacing in $run/spacing/spacing.log; run make qa-hd first"
}
dict for {pair distance} $spacing {
    lassign $pair first second
    dict set spacing $pair [expr {max($distance, [dict get $spacing [list $second $first]])}]
}

# the row cells, as the kit reads them
set lef [qa::lef::read [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]]
set geometries [dict create]
dict for {name macro} [dict get $lef macros] {
    lassign [dict get $macro size] width height
    if {[dict get $macro site] ne "unithd" || [qa::nm $height] != 2720} {
        continue
    }
    set geometry [qa::mag::read [file join $run cells] $name 5]
    if {[dict get $geometry bbox] eq ""} {
        dict set geometry bbox [list 0 0 [qa::nm $width] [qa::nm $height]]
    }
    dict set geometries $name $geometry
}

set rules [dict create]
if {$literal} {
    set largest [tcl::mathfunc::max {*}[dict values $spacing]]
    dict for {cell geometry} $geometries {
        foreach type [dict keys [dict get $geometry rects]] {
            dict set rules [list $type $type] $largest
        }
    }
} else {
    dict for {pair distance} $spacing {
        dict set rules $pair [expr {$distance > 0 ? $distance + $margin : 0}]
    }
}
lassign [qa::profiles::classify $geometries $rules 5] ids count
puts "[dict size $geometries] row cells, margin $margin nm, literal $literal: $count profiles,\
    [expr {$count * ($count + 1) / 2}] pairs"
