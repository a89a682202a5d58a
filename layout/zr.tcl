# Magic layout procs for zuiver-rows cells: rows, devices, wires, labels and views
source [file join [file dirname [info script]] .. tech zr_template.tcl]

namespace eval zr {
    variable cell ""
    variable cell_width 0
    variable build [file normalize [file join [file dirname [info script]] .. build]]
}

proc zr::fmt {value} {
    return [format %.3fum $value]
}

proc zr::rect {x1 y1 x2 y2} {
    foreach value [list $x1 $y1 $x2 $y2] {
        if {![zr::on_grid $value]} {
            error "$zr::cell: $value um is off the $zr::grid um grid"
        }
    }
    box values [zr::fmt $x1] [zr::fmt $y1] [zr::fmt $x2] [zr::fmt $y2]
}

proc zr::paint_rect {layer x1 y1 x2 y2} {
    zr::rect $x1 $y1 $x2 $y2
    paint $layer
}

# a square contact of the given type centred on (x, y)
proc zr::contact {layer x y} {
    set half [expr {$zr::licon_size / 2.0}]
    zr::paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc zr::internal {microns} {
    # FIXED_BBOX and mask hints are in Magic's internal units, which follow the grid
    return [expr {round($microns / $zr::grid)}]
}

proc zr::hint {mask x1 y1 x2 y2} {
    variable hints
    foreach value [list $x1 $y1 $x2 $y2] {
        if {![zr::on_grid $value]} {
            error "$zr::cell: $value um is off the $zr::grid um grid"
        }
        dict lappend hints $mask [zr::internal $value]
    }
}

# Magic writes only the first value set on a mask-hint property to GDS, so each is set once, whole, at the end
proc zr::write_hints {} {
    variable hints
    dict for {mask values} $hints {
        property MASKHINTS_$mask $values
    }
}

# A new cell of a whole number of sites, with its boundary, rails, wells and implants. A tap swaps the
# implants, so that its P tap sits in psdm and its N tap in nsdm.
proc zr::begin_cell {name sites {class CORE} {tap 0}} {
    variable cell $name
    variable hints [dict create]
    variable devices 0
    variable cell_width [expr {$sites * $zr::site_width}]
    set width $cell_width
    set height $zr::row_height
    load $name -silent
    select top cell
    erase *

    # FIXED_BBOX and mask hints are read in the current units, so they are given in internal units on the template's grid
    units internal
    zr::rect 0 0 $zr::grid $zr::grid
    if {[box values] ne "0 0 1 1"} {
        error "Magic's internal unit is not the $zr::grid um grid: [box values]"
    }
    property FIXED_BBOX "0 0 [zr::internal $width] [zr::internal $height]"
    property LEFclass $class
    property LEFsite $zr::site
    property LEFsymmetry "X Y"

    # wells
    # the nwell reaches past the sides, so that a row's end still encloses its taps and devices
    lassign $zr::nwell bottom top
    set beyond $zr::nwell_beyond_side
    zr::paint_rect nwell -$beyond $bottom [expr {$width + $beyond}] $top
    if {!$tap} {
        zr::paint_rect pwell 0 0 $width $bottom
    }

    # implants
    if {$tap} {
        set beyond $zr::implant_beyond
        zr::hint NSDM 0 -$beyond $width $beyond
        zr::hint PSDM 0 [lindex $zr::tap_psdm 0] $width [lindex $zr::tap_psdm 1]
        zr::hint NSDM 0 [lindex $zr::tap_nsdm 0] $width [lindex $zr::tap_nsdm 1]
        zr::hint PSDM 0 [expr {$zr::row_height - $beyond}] $width [expr {$zr::row_height + $beyond}]
    } else {
        zr::hint NSDM 0 [lindex $zr::nsdm 0] $width [lindex $zr::nsdm 1]
        zr::hint PSDM 0 [lindex $zr::psdm 0] $width [lindex $zr::psdm 1]
    }
    lassign $zr::hvtp bottom top
    zr::hint HVTP 0 $bottom $width $top

    # rails
    set half [expr {$zr::rail_width / 2.0}]
    foreach y [list 0.0 $height] {
        zr::paint_rect metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
    }
}

# an mcon from li1 at x onto a rail, with the rail's branch over it; the caller's li1 reaches zr::edge_li
proc zr::rail_contact {net x} {
    lassign [zr::rail_mcon $net $x] mcon branch
    zr::paint_rect viali {*}$mcon
    zr::paint_rect metal1 {*}$branch
}

proc zr::site_centre {site} {
    return [expr {$zr::site_width * ($site + 0.5)}]
}

proc zr::site_edge {site} {
    return [expr {$zr::site_width * $site}]
}

# One gencell device, painted flat into the cell, centred on (x, y). type is nfet or pfet. A contacted pitch
# other than the template's sets the distance from a gate's edge to the next contact's centre.
proc zr::device {type x y w l {nf 1} {pitch ""}} {
    set gencell [set zr::${type}_gencell]
    set overrides [dict merge $zr::gencell_overrides [dict create \
        w $w l $l nf $nf m 1 gate_type [set zr::${type}_gate_type]]]
    if {$pitch ne ""} {
        dict set overrides gate_to_diffcont [zr::contact_offset $pitch $l]
    }
    set params [dict merge [sky130::${gencell}_defaults] $overrides]
    set params [sky130::${gencell}_check $params]
    foreach key {w l nf} {
        if {[dict get $params $key] != [dict get $overrides $key]} {
            error "$zr::cell: the $gencell gencell changed $key from [dict get $overrides $key] to [dict get $params $key]"
        }
    }

    # the gencell draws about the origin of an empty cell, so it is drawn apart and flattened into place
    variable devices
    set part ${zr::cell}_device[incr devices]
    load $part -silent
    sky130::${gencell}_draw $params
    load $zr::cell
    zr::rect $x $y $x $y
    getcell $part child 0 0
    flatten -doinplace ${part}_0
    if {[llength [cellname list children $zr::cell]]} {
        error "$zr::cell: $part did not flatten"
    }
}

# N devices stand on the N row's bottom edge and P devices hang from the P row's top edge.
proc zr::nfet_y {w} {
    return [expr {$zr::ndiff_bottom + $w / 2.0}]
}

proc zr::pfet_y {w} {
    return [expr {$zr::pdiff_top - $w / 2.0}]
}

# a label on a layer over a rectangle, made a port
proc zr::pin {name layer index class use x1 y1 x2 y2 {shape ""}} {
    zr::rect $x1 $y1 $x2 $y2
    label $name FreeSans 0.1um 0 0 0 c $layer
    select area label
    port make $index
    port class $class
    port use $use
    if {$shape ne ""} {
        port shape $shape
    }
    select clear
}

proc zr::rail_pins {vgnd_index vpwr_index} {
    set half [expr {$zr::rail_width / 2.0}]
    set width $zr::cell_width
    zr::pin VGND metal1 $vgnd_index bidirectional ground 0 -$half $width $half abutment
    zr::pin VPWR metal1 $vpwr_index bidirectional power 0 [expr {$zr::row_height - $half}] $width [expr {$zr::row_height + $half}] abutment
}

# Well pins at the left edge, over the rails. Each label box is a whole contact high, because Magic writes a
# label at its box's centre and half a contact would put it off the grid.
proc zr::well_pins {vnb_index vpb_index} {
    set x [zr::site_centre 0]
    set half [expr {$zr::licon_size / 2.0}]
    zr::pin VNB pwell $vnb_index bidirectional ground [expr {$x - $half}] 0 [expr {$x + $half}] $zr::licon_size
    zr::pin VPB nwell $vpb_index bidirectional power [expr {$x - $half}] [expr {$zr::row_height - $zr::licon_size}] [expr {$x + $half}] $zr::row_height
}

# save the cell and write its GDS and LEF under build/
proc zr::end_cell {} {
    variable cell
    zr::write_hints
    foreach folder {mag gds lef} {
        file mkdir [file join $zr::build $folder]
    }
    select top cell
    set here [pwd]
    cd [file join $zr::build mag]
    save $cell
    cd [file join $zr::build gds]
    gds write $cell
    cd [file join $zr::build lef]
    lef write $cell
    zr::stamp $cell.lef "# Generated by Magic's lef write from layout/cells/$cell.tcl (make views); do not edit"
    cd $here
}

# put a first line on a generated file
proc zr::stamp {path line} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle "$line\n$text"
    close $handle
}
