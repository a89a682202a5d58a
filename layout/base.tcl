# the base block and its configurations, drawn from the via-map tool's frozen description
source [file join [file dirname [info script]] zr.tcl]

source [file join [file dirname [info script]] .. fabric viamap.tcl]

namespace eval zr {
    variable base_path [file normalize [file join [file dirname [info script]] .. fabric zr_base.tcl]]
}

# the frozen base, read and checked as the via-map tool reads it
proc zr::base_description {} {
    return [viamap::read_description $zr::base_path]
}

# Draw the base under name with the contacts of configuration, or with none where configuration is "".
proc zr::base_cell {name configuration} {
    set base [zr::base_description]
    set sites [lindex [dict get $base sites] 0]
    zr::begin_cell $name $sites CORE

    # devices, one gencell a diffusion island and type
    set w $zr::base_w
    foreach island [dict get $base diffusion] {
        set gates [dict get $island gates]
        set pitch [dict get $island pitch]
        set x [expr {([lindex $gates 0] + [lindex $gates end]) / 2.0}]
        zr::device nfet $x [zr::nfet_y $w] $w $zr::nfet_l [llength $gates] $pitch
        zr::device pfet $x [zr::pfet_y $w] $w $zr::pfet_l [llength $gates] $pitch
    }

    # The gate lines join the N and P gates across the middle only, and never paint poly over diffusion,
    # where it would make another device.
    set low [expr {$zr::ndiff_bottom + $w + 0.05}]
    set high [expr {$zr::pdiff_top - $w - 0.05}]
    dict for {conductor entry} [dict get $base conductors] {
        set layer [dict get {li1 locali met1 metal1 poly poly} [dict get $entry layer]]
        set rects [dict get $entry rects]
        if {[dict get $entry kind] eq "gate"} {
            lassign [lindex $rects 0] x1 y1 x2 y2
            set rects [concat [list [list $x1 $low $x2 $high]] [lrange $rects 1 end]]
        }
        foreach rect $rects {
            zr::paint_rect $layer {*}$rect
        }
    }
    dict for {link entry} [dict get $base links] {
        set ends [dict get $entry joins]
        set layer [dict get {li1 locali met1 metal1 poly poly} [dict get $base conductors [lindex $ends 0] layer]]
        foreach rect [dict get $entry rects] {
            zr::paint_rect $layer {*}$rect
        }
    }
    # Nitride poly cut over every gate's licon sites, the same in the base and in every configuration, so that
    # a configuration changes no mask but licon and mcon
    set licon_sites [dict create]
    dict for {contact entry} [dict get $base contacts] {
        if {[dict get $entry layer] ne "licon"} {
            continue
        }
        foreach end [dict get $entry joins] {
            if {[dict get $base conductors $end kind] eq "gate"} {
                dict lappend licon_sites $end [dict get $entry rect]
            }
        }
    }
    dict for {gate rects} $licon_sites {
        set x1 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 0}]]
        set y1 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 1}]]
        set x2 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 2}]]
        set y2 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 3}]]
        set grow $zr::npc_licon_enclosure
        zr::hint NPC [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }

    if {$configuration eq ""} {
        zr::rail_pins 1 4
        zr::well_pins 2 3
        return
    }

    # the configuration's contacts and pins
    set chosen [dict get $base configurations $configuration]
    foreach contact [dict get $chosen contacts] {
        set entry [dict get $base contacts $contact]
        zr::paint_rect [dict get {mcon viali licon polycont} [dict get $entry layer]] {*}[dict get $entry rect]
    }
    set index 0
    foreach port [dict get $chosen ports] {
        incr index
        switch -- $port {
            VGND {set vgnd $index}
            VPWR {set vpwr $index}
            VNB {set vnb $index}
            VPB {set vpb $index}
            default {
                lassign [dict get $chosen pins $port] conductor x y
                set class [expr {$port in [dict get $chosen inputs] ? "input" : "output"}]
                set half 0.005
                zr::pin $port metal1 $index $class signal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            }
        }
    }
    zr::rail_pins $vgnd $vpwr
    zr::well_pins $vnb $vpb
}
