# LEF against GDS: each macro's size, site, pins and obstructions against its GDS cell

namespace eval qa::lefgds {
    variable routing {li1 met1 met2 met3 met4 met5}

    # the contacts that join conductors into nets: {lower cut upper}
    variable contacts {
        {diff licon1 li1} {poly licon1 li1} {li1 mcon met1} {met1 via met2} {met2 via2 met3} {met3 via3 met4}
        {met4 via4 met5}
    }
}

source [file join [file dirname [info script]] lef.tcl]

# Findings for every macro of the inputs (a dict of template, macros, gds, and lef or sites, as qa::inputs gives
# it), measured by qa/klayout/lef_gds.py in folder
proc qa::lefgds::check {inputs folder} {
    foreach key {template macros gds} {
        if {![dict exists $inputs $key]} {
            error "the inputs give no $key, so LEF and GDS can't be compared"
        }
    }
    set template [dict get $inputs template]
    foreach key {kit site site_width row_height other_sites boundary_layer} {
        if {![dict exists $template $key]} {
            error "the template gives no $key, which the LEF-against-GDS check needs"
        }
    }
    set boundary [dict get $template boundary_layer]
    if {![regexp {^([0-9]+)/([0-9]+)$} $boundary -> boundary_number boundary_datatype]} {
        error "the template gives boundary_layer as '$boundary', which is not a GDS layer N/M"
    }
    set macros [dict get $inputs macros]
    if {![dict size $macros]} {
        error "the inputs hold no LEF macro"
    }
    set lef_paths [expr {[dict exists $inputs lef] ? [dict get $inputs lef] : {}}]
    foreach path [concat $lef_paths [dict get $inputs gds]] {
        if {![file isfile $path] || ![file readable $path]} {
            error "$path is not there"
        }
    }
    if {![llength [dict get $inputs gds]]} {
        error "the inputs name no GDS file"
    }
    set lyp [qa::lyp_path [dict get $template kit]]
    qa::python

    # sites and vias of the LEF files
    if {[dict exists $inputs sites]} {
        set sites [dict get $inputs sites]
    } elseif {[llength $lef_paths]} {
        set sites [qa::lefgds::read_lefs $lef_paths sites]
    } else {
        error "the inputs give neither the LEF files nor their sites"
    }
    set placer ""
    dict for {name macro} $macros {
        foreach shape [concat [dict get $macro obs] {*}[lmap {pin body} [dict get $macro pins] {dict get $body ports}]] {
            if {[lindex $shape 1] eq "via"} {
                set placer $name
            }
        }
    }
    set vias [dict create]
    if {$placer ne ""} {
        if {![llength $lef_paths]} {
            error "the macro $placer places a VIA, and the inputs give no LEF file that defines it"
        }
        set vias [qa::lefgds::read_lefs $lef_paths vias]
    }

    # job
    variable routing
    variable contacts
    file mkdir $folder
    set job [file normalize [file join $folder lef_gds.job]]
    set lines [list "# job of qa/lefgds.tcl for qa/klayout/lef_gds.py" "lyp $lyp"]
    foreach path [dict get $inputs gds] {
        lappend lines "gds [file normalize $path]"
    }
    lappend lines "boundary $boundary_number $boundary_datatype" "routing $routing"
    foreach contact $contacts {
        lappend lines "contact $contact"
    }
    set shapes [dict create]
    foreach name [lsort [dict keys $macros]] {
        set macro [dict get $macros $name]
        lassign [qa::lefgds::foreign_offset $name $macro] dx dy
        dict set shapes $name box [qa::lefgds::box $macro $dx $dy]
        dict set shapes $name obs {}
        lappend lines "cell $name"
        dict set shapes $name pins {}
        dict for {pin body} [dict get $macro pins] {
            lappend lines "pin $pin"
            dict set shapes $name pins $pin {}
            foreach shape [dict get $body ports] {
                foreach polygon [qa::lefgds::polygons $name $shape $vias $dx $dy] {
                    lappend lines "pinshape $pin $polygon"
                    qa::lefgds::add_layer shapes [list $name pins $pin] [lindex $polygon 0]
                }
            }
        }
        foreach shape [dict get $macro obs] {
            foreach polygon [qa::lefgds::polygons $name $shape $vias $dx $dy] {
                lappend lines "obsshape $polygon"
                qa::lefgds::add_layer shapes [list $name obs] [lindex $polygon 0]
            }
        }
    }
    set handle [open $job w]
    puts $handle [join $lines \n]
    close $handle

    set results [qa::lefgds::run $job $folder]
    return [qa::lefgds::findings $template $macros $sites $shapes $results]
}

# adds a layer to the list at keys of the dict in the caller's variable, once
proc qa::lefgds::add_layer {name keys layer} {
    upvar 1 $name shapes
    if {$layer ni [dict get $shapes {*}$keys]} {
        dict set shapes {*}$keys [concat [dict get $shapes {*}$keys] [list $layer]]
    }
}

# the sites or vias of every LEF file, as one dict
proc qa::lefgds::read_lefs {paths part} {
    set all [dict create]
    foreach path $paths {
        set all [dict merge $all [dict get [qa::lef::read $path] $part]]
    }
    return $all
}

# A FOREIGN point places the GDS cell's origin at that point of the macro, so the LEF's shapes are moved back by
# it into the GDS cell's frame: {dx dy} in nm. The GDS cell is not turned, so an orientation other than N is an
# error.
proc qa::lefgds::foreign_offset {name macro} {
    set foreign [dict get $macro foreign]
    if {$foreign eq ""} {
        return {0 0}
    }
    if {[dict get $macro foreign_orient] ne "N"} {
        error "the macro $name places its GDS cell in the orientation [dict get $macro foreign_orient] (FOREIGN\
            [join $foreign] [dict get $macro foreign_orient]), and this check compares N only"
    }
    return [list [expr {-[qa::nm [lindex $foreign 1]]}] [expr {-[qa::nm [lindex $foreign 2]]}]]
}

# the macro's box in nm, from -ORIGIN to -ORIGIN + SIZE, or "" when SIZE is missing
proc qa::lefgds::box {macro dx dy} {
    if {[dict get $macro size] eq ""} {
        return ""
    }
    lassign [dict get $macro size] width height
    lassign [expr {[dict get $macro origin] eq "" ? {0 0} : [dict get $macro origin]}] x y
    set x1 [expr {-[qa::nm $x] + $dx}]
    set y1 [expr {-[qa::nm $y] + $dy}]
    return [list $x1 $y1 [expr {$x1 + [qa::nm $width]}] [expr {$y1 + [qa::nm $height]}]]
}

# One LEF shape as job words "layer x y x y ...", one item per polygon in nm: a rect or polygon as itself, a path
# as one rectangle per segment with the LEF's half-width extension at both ends, a via as its definition's shapes.
proc qa::lefgds::polygons {name shape vias dx dy} {
    lassign $shape layer kind coords extra
    switch -- $kind {
        rect {
            lassign [lmap value $coords {qa::nm $value}] x1 y1 x2 y2
            return [list [qa::lefgds::rectangle $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]]
        }
        polygon {
            set points {}
            foreach {x y} $coords {
                lappend points [expr {[qa::nm $x] + $dx}] [expr {[qa::nm $y] + $dy}]
            }
            return [list "$layer $points"]
        }
        path {
            set width [qa::nm $extra]
            if {$width % 2} {
                error "the macro $name has a PATH on $layer of width $extra um, whose half is off the nm grid"
            }
            set half [expr {$width / 2}]
            set points [lmap value $coords {qa::nm $value}]
            if {[llength $points] == 2} {
                lappend points {*}$points
            }
            set polygons {}
            for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
                lassign [lrange $points $i $i+3] xa ya xb yb
                if {$xa != $xb && $ya != $yb} {
                    error "the macro $name has a PATH on $layer with a diagonal segment, which this check does not read"
                }
                lappend polygons [qa::lefgds::rectangle $layer [expr {min($xa, $xb) - $half + $dx}] \
                    [expr {min($ya, $yb) - $half + $dy}] [expr {max($xa, $xb) + $half + $dx}] [expr {max($ya, $yb) + $half + $dy}]]
            }
            return $polygons
        }
        via {
            if {![dict exists $vias $extra]} {
                error "the macro $name places VIA $extra, which no LEF file defines"
            }
            if {![llength [dict get $vias $extra]]} {
                error "the macro $name places VIA $extra, whose definition gives no shapes (a generated via is not read)"
            }
            lassign [lmap value $coords {qa::nm $value}] x y
            set polygons {}
            foreach part [dict get $vias $extra] {
                if {[lindex $part 1] ni {rect polygon}} {
                    error "VIA $extra holds a [lindex $part 1], where only RECT and POLYGON are read"
                }
                lappend polygons {*}[qa::lefgds::polygons $name $part {} [expr {$dx + $x}] [expr {$dy + $y}]]
            }
            return $polygons
        }
        default {
            error "the macro $name has a shape of kind '$kind' on '$layer', which this check does not read"
        }
    }
}

# a rectangle of two corners in nm as job words
proc qa::lefgds::rectangle {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    return "$layer $left $bottom $right $bottom $right $top $left $top"
}

# Runs the measurement and reads what it prints: a dict of boundary (cell -> box or none), labels, nets
# (cell,pin -> count), offlabels (cell,pin -> {layer x y} list), pins (cell,pin -> layer -> {lef_only gds_only
# box}), obs (cell -> layer -> the same), extras (cell -> {layer text} list) and nested (a list of {cell pin
# layer x y}, one for each text in a subcell that names a pin of the cell)
proc qa::lefgds::run {job folder} {
    set printed [file join $folder lef_gds.out]
    set lines [qa::klayout lef_gds $job $folder]
    set results [dict create boundary {} labels {} nets {} offlabels {} pins {} obs {} extras {} nested {}]
    set number 0
    set area {([0-9]+) ([0-9]+) (- - - -|-?[0-9]+ -?[0-9]+ -?[0-9]+ -?[0-9]+)}
    foreach line $lines {
        incr number
        if {[regexp {^BOUNDARY (\S+) (none|-?[0-9]+ -?[0-9]+ -?[0-9]+ -?[0-9]+)$} $line -> cell box]} {
            dict set results boundary $cell $box
        } elseif {[regexp {^LABELS (\S+) (\S+) ([0-9]+)$} $line -> cell pin count]} {
            dict set results labels [list $cell $pin] $count
        } elseif {[regexp {^NETS (\S+) (\S+) ([0-9]+)$} $line -> cell pin count]} {
            dict set results nets [list $cell $pin] $count
        } elseif {[regexp {^OFFLABEL (\S+) (\S+) (\S+) (-?[0-9]+) (-?[0-9]+)$} $line -> cell pin layer x y]} {
            qa::lefgds::add_item results [list offlabels [list $cell $pin]] [list $layer $x $y]
        } elseif {[regexp "^PIN (\\S+) (\\S+) (\\S+) $area\$" $line -> cell pin layer lef_only gds_only box]} {
            dict set results pins [list $cell $pin] $layer [list $lef_only $gds_only $box]
        } elseif {[regexp "^OBS (\\S+) (\\S+) $area\$" $line -> cell layer lef_only gds_only box]} {
            dict set results obs $cell $layer [list $lef_only $gds_only $box]
        } elseif {[regexp {^EXTRA (\S+) (\S+) (.*)$} $line -> cell layer text]} {
            qa::lefgds::add_item results [list extras $cell] [list $layer $text]
        } elseif {[regexp {^NESTED (\S+) (\S+) (\S+) (-?[0-9]+) (-?[0-9]+)$} $line -> cell pin layer x y]} {
            qa::lefgds::add_item results nested [list $cell $pin $layer $x $y]
        } else {
            error "lef_gds.py printed a line that can't be read (line $number of $printed): $line"
        }
    }
    return $results
}

# appends an item to the list at keys of the dict in the caller's variable
proc qa::lefgds::add_item {name keys item} {
    upvar 1 $name values
    set items [expr {[dict exists $values {*}$keys] ? [dict get $values {*}$keys] : {}}]
    dict set values {*}$keys [linsert $items end $item]
}

# what the conductors of the check are
proc qa::lefgds::conductors {} {
    variable routing
    variable contacts
    set layers $routing
    foreach layer [concat {*}$contacts] {
        if {$layer ni $layers} {
            lappend layers $layer
        }
    }
    return $layers
}

# The findings from the measurement, with notes of what was not compared. shapes holds each macro's box in nm
# and the layers of its pins and OBS as sent: cell -> {box {x1 y1 x2 y2} pins {pin layers} obs layers}
proc qa::lefgds::findings {template macros sites shapes results} {
    variable routing
    set conductors [qa::lefgds::conductors]
    set boundary [dict get $template boundary_layer]
    set findings {}

    # the template's site
    set site [dict get $template site]
    if {[dict exists $sites $site] && [dict get $sites $site size] ne ""} {
        lassign [dict get $sites $site size] width height
        if {[qa::nm $width] != [qa::tnm $template site_width] || [qa::nm $height] != [qa::tnm $template row_height]} {
            lappend findings [list "SITE $site" "is [qa::um [qa::nm $width]] by [qa::um [qa::nm $height]] um, where the\
                template's site is [qa::um [qa::tnm $template site_width]] by [qa::um [qa::tnm $template row_height]] um"]
        }
    }

    set elsewhere [dict create]
    set uncompared [dict create]
    set obs_uncompared [dict create]
    set extras {}
    foreach name [lsort [dict keys $macros]] {
        set macro [dict get $macros $name]

        # size
        if {![dict exists $results boundary $name]} {
            error "lef_gds.py gave no boundary for the cell $name"
        }
        set outline [dict get $results boundary $name]
        set box [dict get $shapes $name box]
        if {$box eq ""} {
            lappend findings [list $name "the macro has no SIZE"]
        } elseif {$outline eq "none"} {
            lappend findings [list $name "the GDS cell has no shape on the boundary layer $boundary, so SIZE can't be compared"]
        } elseif {$box ne $outline} {
            lappend findings [list $name [qa::lefgds::size_text $macro $box $outline $boundary]]
        }

        # site
        set macro_site [dict get $macro site]
        if {$macro_site eq ""} {
            lappend findings [list $name "the macro has no SITE"]
        } elseif {$macro_site in [dict get $template other_sites]} {
            dict lappend elsewhere $macro_site $name
        } elseif {$macro_site ne $site} {
            lappend findings [list $name "SITE $macro_site is not the template's site $site"]
        }

        # pins
        dict for {pin body} [dict get $macro pins] {
            set key [list $name $pin]
            foreach part {labels nets} {
                if {![dict exists $results $part $key]} {
                    error "lef_gds.py gave no $part for PIN $pin of the cell $name"
                }
            }
            set compared {}
            foreach layer [dict get $shapes $name pins $pin] {
                if {$layer in $conductors} {
                    lappend compared $layer
                } else {
                    dict incr uncompared $layer
                }
            }
            if {![dict get $results labels $key]} {
                lappend findings [list $name "PIN $pin has no label in the GDS (no text $pin on a conductor or on a\
                    layer of the pin), so its net is unknown"]
                continue
            }
            set offlabels [expr {[dict exists $results offlabels $key] ? [dict get $results offlabels $key] : {}}]
            foreach offlabel $offlabels {
                lassign $offlabel layer x y
                lappend findings [list $name "PIN $pin has its label on $layer at ([qa::um $x] [qa::um $y]), which\
                    lies on no $layer drawing, so it joins no net"]
            }
            if {![dict get $results nets $key]} {
                if {[llength $compared] && ![llength $offlabels]} {
                    lappend findings [list $name "PIN $pin is labelled only on layers that are no conductor of the\
                        check, so its net on [join $compared {, }] is unknown"]
                }
                continue
            }
            foreach layer $compared {
                if {![dict exists $results pins $key $layer]} {
                    error "lef_gds.py gave no comparison for PIN $pin of the cell $name on $layer"
                }
            }
            if {[dict exists $results pins $key]} {
                dict for {layer measured} [dict get $results pins $key] {
                    if {[set text [qa::lefgds::difference "PIN $pin on $layer differs from its net's GDS metal" $measured]] ne ""} {
                        lappend findings [list $name $text]
                    }
                }
            }
        }

        # obstructions
        set obs_layers $routing
        foreach layer [dict get $shapes $name obs] {
            if {$layer in $obs_layers} {
                continue
            }
            if {$layer in $conductors} {
                lappend obs_layers $layer
            } else {
                dict lappend obs_uncompared $layer $name
            }
        }
        foreach layer $obs_layers {
            if {![dict exists $results obs $name $layer]} {
                error "lef_gds.py gave no comparison for the OBS of the cell $name on $layer"
            }
            set measured [dict get $results obs $name $layer]
            if {[set text [qa::lefgds::difference "OBS on $layer differs from the GDS $layer outside the pins" $measured]] ne ""} {
                lappend findings [list $name $text]
            }
        }

        if {[dict exists $results extras $name]} {
            foreach extra [dict get $results extras $name] {
                lassign $extra layer text
                lappend extras "$name '$text' on $layer"
            }
        }
    }

    # notes
    set library [dict get $template library]
    if {[dict size $uncompared]} {
        set counts [lmap {layer count} $uncompared {expr {"$layer in [qa::lefgds::count $count pin pins]"}}]
        set total [tcl::mathop::+ {*}[dict values $uncompared]]
        qa::note lef "$library: [qa::lefgds::count $total {pin layer was} {pin layers were}] not compared with the\
            GDS, because the layer is no conductor of the check: [join $counts {, }]"
    }
    dict for {layer cells} $obs_uncompared {
        qa::note lef "$library: OBS on $layer in [qa::lefgds::count [llength [lsort -unique $cells]] cell cells] was\
            not compared with the GDS, because $layer is no conductor of the check"
    }
    dict for {other cells} $elsewhere {
        qa::note lef "$library: [qa::lefgds::count [llength $cells] macro macros] on $other, a site that the template\
            names as another: [join $cells {, }]"
    }
    if {[llength $extras]} {
        qa::note lef "$library: [qa::lefgds::count [llength $extras] {GDS label names} {GDS labels name}] no LEF pin\
            of its cell: [join $extras {, }]"
    }
    set nested [dict get $results nested]
    if {[llength $nested]} {
        lassign [lindex $nested 0] cell pin layer x y
        set what [expr {[llength $nested] == 1 ? "text in a subcell names a LEF pin of the cell and was not taken as a label"
            : "texts in subcells name a LEF pin of the cell and were not taken as labels"}]
        qa::note lef "$library: [llength $nested] $what, because a pin's label is read from the top cell only (for\
            example $cell '$pin' on $layer at ([qa::um $x] [qa::um $y]))"
    }
    return $findings
}

# "1 pin", "2 pins"
proc qa::lefgds::count {count singular plural} {
    return "$count [expr {$count == 1 ? $singular : $plural}]"
}

# nm2 as um2, with no trailing zeros
proc qa::lefgds::um2 {nm2} {
    set text [string trimright [format %.6f [expr {$nm2 / 1e6}]] 0]
    return [string trimright $text .]
}

# a finding's text for one comparison {lef_only gds_only box}, or "" when the two are equal
proc qa::lefgds::difference {what measured} {
    lassign $measured lef_only gds_only box
    if {!$lef_only && !$gds_only} {
        return ""
    }
    set corners [join [lmap value $box {qa::um $value}] " "]
    return "$what by [qa::lefgds::um2 [expr {$lef_only + $gds_only}]] um2, within ($corners):\
        [qa::lefgds::um2 $lef_only] um2 in LEF only, [qa::lefgds::um2 $gds_only] in GDS only"
}

# the edges of the LEF box that differ from the GDS boundary, and by how much
proc qa::lefgds::size_text {macro box outline boundary} {
    set parts {}
    foreach edge {left bottom right top} lef $box gds $outline sign {-1 -1 1 1} {
        if {$lef != $gds} {
            set out [expr {($lef - $gds) * $sign}]
            set side [expr {$out > 0 ? "outside" : "inside"}]
            lappend parts "the $edge edge lies [qa::um [expr {abs($out)}]] um $side it"
        }
    }
    set origin [expr {[dict get $macro origin] eq "" ? {0 0} : [dict get $macro origin]}]
    return "SIZE [join [dict get $macro size] { BY }] at ORIGIN [join $origin { }] gives the box\
        ([join [lmap value $box {qa::um $value}] { }]), but the GDS boundary on $boundary is\
        ([join [lmap value $outline {qa::um $value}] { }]): [join $parts { and }]"
}
