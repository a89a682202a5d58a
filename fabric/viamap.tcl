# Via-map tool: which contact sets turn a base block into each target transistor netlist
#
# A base is data: conductors (column li1, gate poly, met1 lines, li1 levels, rails), links that join conductors for
# good (optionally, while a base is still being chosen), configurable contacts (poly licons and mcons) and the
# devices that the diffusion and poly form. For each target netlist the tool states the exact question as an
# SMT problem (device placement, one net a conductor, every net connected, no contact between two nets, a pin on
# every signal net on a met2 track of its own, unused pairs on rail columns only) and lets z3 decide it, so "no
# configuration" is a proof.

# the row template gives the routing tracks of a pin point
source [file join [file dirname [info script]] .. tech zr_template.tcl]

namespace eval viamap {
    variable rlimit 200000000
    variable mcon_space 0.19
    variable licon_space 0.17
    variable li1_space 0.17
    variable met1_space 0.14
}

proc viamap::fail {message} {
    return -code error "viamap: $message"
}

# description

proc viamap::read_text {path what} {
    if {![file readable $path]} {
        viamap::fail "the $what $path is not there"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc viamap::read_description {path} {
    set text [viamap::read_text $path "base description"]
    set text [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict size $text}]} {
        viamap::fail "$path is not a Tcl dict of sections"
    }
    # a name given twice would silently replace the first
    set sections [viamap::unique $text $path "section"]
    foreach section {conductors devices contacts links options configurations} {
        if {[dict exists $sections $section]} {
            if {[catch {dict size [dict get $sections $section]}]} {
                viamap::fail "$path: the $section section is not a Tcl dict"
            }
            viamap::unique [dict get $sections $section] $path "entry of $section"
        }
    }
    return [viamap::check_description $sections $path]
}

proc viamap::unique {pairs origin what} {
    set seen [dict create]
    foreach {key value} $pairs {
        if {[dict exists $seen $key]} {
            viamap::fail "$origin: the $what $key is given twice"
        }
        dict set seen $key 1
    }
    return $pairs
}

proc viamap::rect_ok {rect} {
    if {[llength $rect] != 4} {
        return 0
    }
    foreach value $rect {
        if {![string is double -strict $value]} {
            return 0
        }
    }
    lassign $rect x1 y1 x2 y2
    return [expr {$x1 < $x2 && $y1 < $y2}]
}

proc viamap::check_description {base {origin description}} {
    foreach section {name sites conductors devices contacts} {
        if {![dict exists $base $section]} {
            viamap::fail "$origin has no $section section"
        }
    }
    foreach section {links options rules} {
        if {![dict exists $base $section]} {
            dict set base $section {}
        }
    }
    set known [dict keys $base]
    foreach section $known {
        if {$section ni {name sites conductors devices contacts links options rules notes diffusion configurations}} {
            viamap::fail "$origin has an unknown section '$section'"
        }
    }
    set options [dict keys [dict get $base options]]

    dict for {name conductor} [dict get $base conductors] {
        foreach key {layer kind rects} {
            if {![dict exists $conductor $key]} {
                viamap::fail "$origin: conductor $name has no $key"
            }
        }
        foreach key [dict keys $conductor] {
            if {$key ni {layer kind net pin rects optional_rects when area}} {
                viamap::fail "$origin: conductor $name has an unknown key '$key'"
            }
        }
        if {![llength [dict get $conductor rects]]} {
            viamap::fail "$origin: conductor $name has no rectangle"
        }
        if {[dict get $conductor layer] ni {li1 met1 poly}} {
            viamap::fail "$origin: conductor $name is on '[dict get $conductor layer]', not li1, met1 or poly"
        }
        if {[dict get $conductor kind] ni {column gate rail line level pad}} {
            viamap::fail "$origin: conductor $name is of kind '[dict get $conductor kind]'"
        }
        if {[dict exists $conductor area] && (![string is double -strict [dict get $conductor area]] || [dict get $conductor area] < 0)} {
            viamap::fail "$origin: conductor $name has a garbled diffusion area '[dict get $conductor area]'"
        }
        if {[dict get $conductor kind] eq "rail" && ![dict exists $conductor net]} {
            viamap::fail "$origin: rail $name names no net"
        }
        foreach rect [dict get [dict merge {rects {}} $conductor] rects] {
            if {![viamap::rect_ok $rect]} {
                viamap::fail "$origin: conductor $name has a garbled rectangle '$rect'"
            }
        }
        foreach {option rect} [dict get [dict merge {optional_rects {}} $conductor] optional_rects] {
            if {$option ni $options || ![viamap::rect_ok $rect]} {
                viamap::fail "$origin: conductor $name has a garbled optional rectangle for '$option'"
            }
        }
        viamap::check_when $origin "conductor $name" $conductor $options
    }
    set conductors [dict keys [dict get $base conductors]]

    dict for {name device} [dict get $base devices] {
        foreach key {type gate diffusion pair} {
            if {![dict exists $device $key]} {
                viamap::fail "$origin: device $name has no $key"
            }
        }
        if {[dict get $device type] ni {nfet pfet}} {
            viamap::fail "$origin: device $name is a '[dict get $device type]', not nfet or pfet"
        }
        if {[llength [dict get $device diffusion]] != 2} {
            viamap::fail "$origin: device $name must name two diffusion conductors"
        }
        foreach terminal [list [dict get $device gate] {*}[dict get $device diffusion]] {
            if {$terminal ni $conductors} {
                viamap::fail "$origin: device $name names the unknown conductor $terminal"
            }
        }
    }
    set pairs [dict create]
    dict for {name device} [dict get $base devices] {
        dict lappend pairs [dict get $device pair] $name
    }
    dict for {pair members} $pairs {
        set types [lsort [lmap member $members {dict get $base devices $member type}]]
        if {$types ne {nfet pfet}} {
            viamap::fail "$origin: pair $pair must hold one nfet and one pfet, not $types"
        }
        lassign $members first second
        if {[dict get $base devices $first gate] ne [dict get $base devices $second gate]} {
            viamap::fail "$origin: the devices of pair $pair have different gates"
        }
    }

    foreach section {contacts links} {
        dict for {name joint} [dict get $base $section] {
            if {![dict exists $joint joins] || [llength [dict get $joint joins]] != 2} {
                viamap::fail "$origin: $section entry $name must join two conductors"
            }
            foreach end [dict get $joint joins] {
                if {$end ni $conductors} {
                    viamap::fail "$origin: $section entry $name joins the unknown conductor $end"
                }
            }
            if {$section eq "contacts"} {
                if {![dict exists $joint layer] || [dict get $joint layer] ni {mcon licon}} {
                    viamap::fail "$origin: contact $name must be an mcon or a licon"
                }
                if {![dict exists $joint rect] || ![viamap::rect_ok [dict get $joint rect]]} {
                    viamap::fail "$origin: contact $name has no rectangle or a garbled one"
                }
            }
            viamap::check_when $origin "$section entry $name" $joint $options
        }
    }
    foreach rule [dict get $base rules] {
        if {[llength $rule] == 0} {
            viamap::fail "$origin: an empty rule"
        }
        foreach literal $rule {
            if {[string trimleft $literal !] ni $options} {
                viamap::fail "$origin: a rule names the unknown option $literal"
            }
        }
    }
    return $base
}

proc viamap::check_when {origin what entry options} {
    if {[dict exists $entry when]} {
        foreach option [dict get $entry when] {
            if {$option ni $options} {
                viamap::fail "$origin: $what depends on the unknown option $option"
            }
        }
    }
}

# target netlists: one .subckt of sky130 MOS devices; the rails are VPWR and VGND, the wells VPB and VNB

proc viamap::read_netlist {path} {
    return [viamap::parse_netlist [viamap::read_text $path netlist] $path]
}

proc viamap::parse_netlist {text {origin netlist}} {
    set name ""
    set ports {}
    set devices {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- [string tolower [lindex $words 0]] {
            {^\.subckt$} {
                if {$name ne ""} {
                    viamap::fail "$origin holds more than one .subckt"
                }
                set name [lindex $words 1]
                set ports [lrange $words 2 end]
            }
            {^\.ends$} {}
            {^[xm]} {
                # the model is the last word that is no parameter, and a MOS device has four terminals before it
                set fields [lsearch -all -inline -not $words *=*]
                set device [lindex $fields 0]
                set model [lindex $fields end]
                if {[string match *nfet* $model]} {
                    set type nfet
                } elseif {[string match *pfet* $model]} {
                    set type pfet
                } else {
                    viamap::fail "$origin: $device is a $model, which is no MOS device"
                }
                if {[llength $fields] != 6} {
                    viamap::fail "$origin: a device line with too [expr {[llength $fields] < 6 ? "few" : "many"}] fields: $line"
                }
                lassign $fields device drain gate source bulk model
                lappend devices [dict create name $device type $type d $drain g $gate s $source]
            }
            default {
                viamap::fail "$origin: an unparsed line: $line"
            }
        }
    }
    if {$name eq ""} {
        viamap::fail "$origin holds no .subckt"
    }
    if {![llength $devices]} {
        viamap::fail "$origin: $name holds no device"
    }
    return [viamap::classify $name $ports $devices $origin]
}

# ports are inputs where they reach gates only and outputs where they reach a source or drain
proc viamap::classify {name ports devices origin} {
    viamap::check_ports $name $ports $origin
    lassign [viamap::spell $ports $devices] ports devices
    set rails {VPWR VGND}
    foreach rail [concat $rails {VPB VNB}] {
        if {$rail ni $ports} {
            viamap::fail "$origin: $name has no port $rail"
        }
    }
    set gates [dict create]
    set channels [dict create]
    foreach device $devices {
        dict incr gates [dict get $device g]
        dict incr channels [dict get $device d]
        dict incr channels [dict get $device s]
    }
    set inputs {}
    set outputs {}
    foreach port $ports {
        if {$port in {VPWR VGND VPB VNB}} {
            continue
        }
        if {[dict exists $channels $port]} {
            lappend outputs $port
        } elseif {[dict exists $gates $port]} {
            lappend inputs $port
        } else {
            viamap::fail "$origin: port $port of $name reaches no device"
        }
    }
    set nets [lsort -unique [concat [dict keys $gates] [dict keys $channels]]]
    foreach net $nets {
        set uses [expr {[dict exists $gates $net] ? [dict get $gates $net] : 0}]
        incr uses [expr {[dict exists $channels $net] ? [dict get $channels $net] : 0}]
        if {$uses < 2 && $net ni $ports} {
            viamap::fail "$origin: net $net of $name reaches one device terminal only"
        }
    }
    return [dict create name $name ports $ports inputs $inputs outputs $outputs devices $devices \
        nets [lsort -unique [concat $rails $nets]]]
}

# A port named twice on the .subckt line makes two targets of one net, which is a fault of the netlist and
# not a circuit to realise. SPICE names are case-insensitive, so Y and y, or VGND and vgnd, are one net.
proc viamap::check_ports {name ports origin} {
    set seen [dict create]
    foreach port $ports {
        set key [string tolower $port]
        if {[dict exists $seen $key]} {
            viamap::fail "$origin: two ports of $name share the net $port"
        }
        dict set seen $key 1
    }
}

# every net under one spelling: the rails' and wells' own, else the first seen (ports first)
proc viamap::spell {ports devices} {
    set spelling [dict create]
    foreach net [concat {VPWR VGND VPB VNB} $ports] {
        if {![dict exists $spelling [string tolower $net]]} {
            dict set spelling [string tolower $net] $net
        }
    }
    set spelled {}
    foreach device $devices {
        foreach terminal {d g s} {
            set net [dict get $device $terminal]
            if {![dict exists $spelling [string tolower $net]]} {
                dict set spelling [string tolower $net] $net
            }
            dict set device $terminal [dict get $spelling [string tolower $net]]
        }
        lappend spelled $device
    }
    return [list [lmap port $ports {dict get $spelling [string tolower $port]}] $spelled]
}

# geometry

proc viamap::inside {rect rects margin} {
    lassign $rect x1 y1 x2 y2
    foreach other $rects {
        lassign $other a1 b1 a2 b2
        if {$x1 >= $a1 + $margin - 1e-9 && $y1 >= $b1 + $margin - 1e-9 && $x2 <= $a2 - $margin + 1e-9 && $y2 <= $b2 - $margin + 1e-9} {
            return 1
        }
    }
    return 0
}

proc viamap::gap {first second} {
    lassign $first x1 y1 x2 y2
    lassign $second a1 b1 a2 b2
    set dx [expr {max(0.0, max($a1 - $x2, $x1 - $a2))}]
    set dy [expr {max(0.0, max($b1 - $y2, $y1 - $b2))}]
    return [expr {hypot($dx, $dy)}]
}

# the x of each met2 track inside a rectangle with 0.03 um to spare
proc viamap::tracks {rect} {
    lassign $rect x1 y1 x2 y2
    set found {}
    for {set i 0} {$i < 40} {incr i} {
        set x [expr {$zr::met2_offset + $i * $zr::met2_pitch}]
        if {$x - 0.03 >= $x1 - 1e-9 && $x + 0.03 <= $x2 + 1e-9} {
            lappend found [format %.3f $x]
        }
    }
    return $found
}

# The point of a pin: a met2 track and a met1 track inside the line, 0.03 um in from each side, where a via1's
# met1 (0.055 um around the via, 0.085 um on two opposite sides) keeps the met1 spacing from every other
# conductor of the base.
proc viamap::pin_point {base name {track ""}} {
    set via_half [expr {0.15 / 2}]
    set rects [dict get $base conductors $name rects]
    set others {}
    dict for {other conductor} [dict get $base conductors] {
        if {$other ne $name && [dict get $conductor layer] eq "met1"} {
            lappend others {*}[dict get $conductor rects]
        }
    }
    dict for {link entry} [dict get $base links] {
        if {$name ni [dict get $entry joins] && [dict get $base conductors [lindex [dict get $entry joins] 0] layer] eq "met1"} {
            lappend others {*}[dict get $entry rects]
        }
    }
    lassign [lindex $rects 0] x1 y1 x2 y2
    set xs [viamap::tracks [lindex $rects 0]]
    if {$track ne ""} {
        set xs [lsearch -all -inline -exact $xs [format %.3f $track]]
    }
    for {set j 0} {$j < $zr::tracks} {incr j} {
        set y [expr {$zr::met1_offset + $j * $zr::met1_pitch}]
        if {$y - 0.03 < $y1 - 1e-9 || $y + 0.03 > $y2 + 1e-9} {
            continue
        }
        foreach x $xs {
            foreach {across along} {0.055 0.085 0.085 0.055} {
                set pad [list [expr {$x - $via_half - $across}] [expr {$y - $via_half - $along}] [expr {$x + $via_half + $across}] [expr {$y + $via_half + $along}]]
                set clear 1
                foreach other $others {
                    if {[viamap::gap $pad $other] < $viamap::met1_space - 1e-9} {
                        set clear 0
                        break
                    }
                }
                if {$clear} {
                    return [list [format %.3f $x] [format %.3f $y]]
                }
            }
        }
    }
    viamap::fail "no track point inside $name takes a via1 clear of the other conductors' met1"
}

# Each contact must lie on both of its conductors with the kit's enclosures, so that the layout drawn from the
# same description makes the connection that the graph assumes.
proc viamap::check_geometry {base} {
    set enclosure {mcon {li1 0.0 met1 0.03} licon {poly 0.05 li1 0.0}}
    dict for {name contact} [dict get $base contacts] {
        set layer [dict get $contact layer]
        foreach end [dict get $contact joins] {
            set conductor [dict get $base conductors $end]
            set on [dict get $conductor layer]
            if {![dict exists $enclosure $layer $on]} {
                viamap::fail "contact $name is a $layer, which can't join the $on conductor $end"
            }
            set rects [dict get [dict merge {rects {}} $conductor] rects]
            if {![viamap::inside [dict get $contact rect] $rects [dict get $enclosure $layer $on]]} {
                viamap::fail "contact $name does not lie on $end with [dict get $enclosure $layer $on] um to spare"
            }
        }
    }
}

# whether the union of rects covers rect
proc viamap::covered {rect rects} {
    set nm [list apply {{rect} {lmap value $rect {expr {round($value * 1000)}}}}]
    lassign [{*}$nm $rect] x1 y1 x2 y2
    set xs [list $x1 $x2]
    set near {}
    foreach other $rects {
        set other [{*}$nm $other]
        lassign $other a1 b1 a2 b2
        if {$a2 > $x1 && $a1 < $x2 && $b2 > $y1 && $b1 < $y2} {
            lappend near $other
            foreach value [list $a1 $a2] {
                if {$value > $x1 && $value < $x2} {
                    lappend xs $value
                }
            }
        }
    }
    set xs [lsort -real -unique $xs]
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        set middle [expr {($left + $right) / 2.0}]
        set spans [lsort -real -index 0 [lmap other $near {
            lassign $other a1 b1 a2 b2
            if {$a1 > $middle || $a2 < $middle} continue
            list $b1 $b2
        }]]
        set reach $y1
        foreach span $spans {
            lassign $span low high
            if {$low > $reach} {
                break
            }
            set reach [expr {max($reach, $high)}]
        }
        if {$reach < $y2} {
            return 0
        }
    }
    return 1
}

# The frozen base against the kit's rules that its contacts and fixed shapes must meet before a layout is drawn
# from it: licon in li1 by 0.08 um and mcon in met1 by 0.06 um on two opposite sides (met1 by 0.03 um on the
# others), and li1 0.17 um and met1 0.14 um apart between shapes that no link joins.
proc viamap::check_frozen {base} {
    set group [dict create]
    dict for {name conductor} [dict get $base conductors] {
        if {[dict exists $conductor when] || [dict exists $conductor optional_rects]} {
            viamap::fail "check_frozen needs a frozen base, and $name still has options"
        }
        dict set group $name $name
    }
    set find [list apply {{group name} {
        while {[dict get $group $name] ne $name} {
            set name [dict get $group $name]
        }
        return $name
    }}]
    set shapes [dict create]
    dict for {name conductor} [dict get $base conductors] {
        dict set shapes $name [dict get $conductor rects]
    }
    dict for {name link} [dict get $base links] {
        lassign [dict get $link joins] first second
        if {[dict get $base conductors $first layer] ne [dict get $base conductors $second layer]} {
            viamap::fail "link $name joins $first and $second on different layers"
        }
        dict set group [{*}$find $group $first] [{*}$find $group $second]
        dict lappend shapes $first {*}[dict get $link rects]
    }
    set layer_shapes [dict create]
    dict for {name conductor} [dict get $base conductors] {
        set root [{*}$find $group $name]
        foreach rect [dict get $shapes $name] {
            dict lappend layer_shapes [dict get $conductor layer] [list $root $rect]
        }
    }

    set enclosure {licon {li1 {0.08 0.0}} mcon {met1 {0.06 0.03}}}
    dict for {name contact} [dict get $base contacts] {
        set layer [dict get $contact layer]
        foreach end [dict get $contact joins] {
            set on [dict get $base conductors $end layer]
            if {![dict exists $enclosure $layer $on]} {
                continue
            }
            lassign [dict get $enclosure $layer $on] long short
            set root [{*}$find $group $end]
            set rects [lmap entry [dict get $layer_shapes $on] {
                if {[lindex $entry 0] ne $root} continue
                lindex $entry 1
            }]
            lassign [dict get $contact rect] x1 y1 x2 y2
            set across [list [expr {$x1 - $long}] [expr {$y1 - $short}] [expr {$x2 + $long}] [expr {$y2 + $short}]]
            set along [list [expr {$x1 - $short}] [expr {$y1 - $long}] [expr {$x2 + $short}] [expr {$y2 + $long}]]
            if {![viamap::covered $across $rects] && ![viamap::covered $along $rects]} {
                viamap::fail "contact $name lacks its $on enclosure of $long um on two opposite sides"
            }
        }
    }

    set spaces [dict create li1 $viamap::li1_space met1 $viamap::met1_space]
    dict for {layer entries} $layer_shapes {
        if {![dict exists $spaces $layer]} {
            continue
        }
        for {set i 0} {$i < [llength $entries]} {incr i} {
            lassign [lindex $entries $i] first_root first
            for {set j [expr {$i + 1}]} {$j < [llength $entries]} {incr j} {
                lassign [lindex $entries $j] second_root second
                if {$first_root ne $second_root && [viamap::gap $first $second] < [dict get $spaces $layer] - 1e-9} {
                    viamap::fail "$layer shapes $first and $second of different conductors are closer than [dict get $spaces $layer] um"
                }
            }
        }
    }
}

# pairs of contacts of one layer that may not both be placed
proc viamap::conflicts {base} {
    set spaces [dict create mcon $viamap::mcon_space licon $viamap::licon_space]
    set names [dict keys [dict get $base contacts]]
    set found {}
    for {set i 0} {$i < [llength $names]} {incr i} {
        set first [dict get $base contacts [lindex $names $i]]
        for {set j [expr {$i + 1}]} {$j < [llength $names]} {incr j} {
            set second [dict get $base contacts [lindex $names $j]]
            if {[dict get $first layer] ne [dict get $second layer]} {
                continue
            }
            set distance [viamap::gap [dict get $first rect] [dict get $second rect]]
            if {$distance < [dict get $spaces [dict get $first layer]] - 1e-9} {
                lappend found [list [lindex $names $i] [lindex $names $j]]
            }
        }
    }
    return $found
}

# SMT model

proc viamap::symbol {args} {
    return "|[join $args .]|"
}

proc viamap::when_term {entry} {
    if {![dict exists $entry when] || ![llength [dict get $entry when]]} {
        return true
    }
    set terms [lmap option [dict get $entry when] {viamap::symbol o $option}]
    return [expr {[llength $terms] == 1 ? [lindex $terms 0] : "(and $terms)"}]
}

proc viamap::any {terms} {
    if {![llength $terms]} {
        return false
    }
    return [expr {[llength $terms] == 1 ? [lindex $terms 0] : "(or [join $terms])"}]
}

proc viamap::count {terms} {
    return [viamap::weighted [concat {*}[lmap term $terms {list 1 $term}]]]
}

# The declarations and assertions that realise one target on the base, with names prefixed by tag.
proc viamap::target_model {base target tag} {
    set lines {}
    set nets [dict get $target nets]
    set index [dict create]
    set i 0
    foreach net $nets {
        dict set index $net [incr i]
    }
    set conductors [dict get $base conductors]

    # one net a conductor, 0 where it floats
    dict for {name conductor} $conductors {
        set n [viamap::symbol $tag n $name]
        lappend lines "(declare-const $n Int)" "(assert (and (>= $n 0) (<= $n [llength $nets])))"
        if {[dict get $conductor kind] eq "rail"} {
            set net [dict get $conductor net]
            if {![dict exists $index $net]} {
                viamap::fail "the rail $name carries $net, which [dict get $target name] does not have"
            }
            lappend lines "(assert (= $n [dict get $index $net]))"
        }
        set exists [viamap::when_term $conductor]
        if {$exists ne "true"} {
            lappend lines "(assert (=> (not $exists) (= $n 0)))"
        }
    }

    # links join for good, contacts where placed; a placed contact never joins two nets
    set edges [dict create]
    dict for {name link} [dict get $base links] {
        lassign [dict get $link joins] a b
        set active [viamap::when_term $link]
        lappend lines "(assert (=> $active (= [viamap::symbol $tag n $a] [viamap::symbol $tag n $b])))"
        dict lappend edges $a [list $active $b]
        dict lappend edges $b [list $active $a]
    }
    set placed {}
    dict for {name contact} [dict get $base contacts] {
        lassign [dict get $contact joins] a b
        set p [viamap::symbol $tag p $name]
        lappend placed $p
        lappend lines "(declare-const $p Bool)"
        set na [viamap::symbol $tag n $a]
        set nb [viamap::symbol $tag n $b]
        lappend lines "(assert (=> $p (and (= $na $nb) (> $na 0) [viamap::when_term $contact])))"
        dict lappend edges $a [list $p $b]
        dict lappend edges $b [list $p $a]
    }
    foreach pair [viamap::conflicts $base] {
        lassign $pair first second
        lappend lines "(assert (not (and [viamap::symbol $tag p $first] [viamap::symbol $tag p $second])))"
    }

    # devices: each target device on one base device of its type, either way round
    set placements [dict create]
    set hosted [dict create]
    foreach device [dict get $target devices] {
        set choices {}
        dict for {name host} [dict get $base devices] {
            if {[dict get $host type] ne [dict get $device type]} {
                continue
            }
            lassign [dict get $host diffusion] a b
            foreach flip {0 1} {
                set m [viamap::symbol $tag m $name [dict get $device name] $flip]
                lappend choices $m
                dict lappend hosted $name $m
                dict set placements $m [list $name [dict get $device name] $flip]
                set first [dict get $device [expr {$flip ? "s" : "d"}]]
                set second [dict get $device [expr {$flip ? "d" : "s"}]]
                lappend lines "(declare-const $m Bool)"
                lappend lines "(assert (=> $m (and (= [viamap::symbol $tag n [dict get $host gate]] [dict get $index [dict get $device g]]) (= [viamap::symbol $tag n $a] [dict get $index $first]) (= [viamap::symbol $tag n $b] [dict get $index $second]))))"
            }
        }
        if {![llength $choices]} {
            viamap::fail "the base has no [dict get $device type] for [dict get $device name]"
        }
        lappend lines "(assert (= [viamap::count $choices] 1))"
    }
    set pairs [dict create]
    dict for {name host} [dict get $base devices] {
        set used [viamap::symbol $tag used $name]
        lappend lines "(declare-const $used Bool)"
        set choices [expr {[dict exists $hosted $name] ? [dict get $hosted $name] : {}}]
        lappend lines "(assert (= $used [viamap::any $choices]))"
        lappend lines "(assert (<= [viamap::count $choices] 1))"
        dict lappend pairs [dict get $host pair] $name
    }

    # an unused pair has its gate on VGND, as the dummies of the schematics, and touches rail columns only
    set vpwr [dict get $index VPWR]
    set vgnd [dict get $index VGND]
    dict for {pair members} $pairs {
        lassign $members first second
        lappend lines "(assert (= [viamap::symbol $tag used $first] [viamap::symbol $tag used $second]))"
        set idle {}
        foreach member $members {
            set host [dict get $base devices $member]
            set rail [expr {[dict get $host type] eq "pfet" ? $vpwr : $vgnd}]
            foreach terminal [dict get $host diffusion] {
                lappend idle "(= [viamap::symbol $tag n $terminal] $rail)"
            }
        }
        set gate [viamap::symbol $tag n [dict get $base devices $first gate]]
        lappend idle "(= $gate $vgnd)"
        lappend lines "(assert (=> (not [viamap::symbol $tag used $first]) (and [join $idle])))"
    }

    # A pin on every signal net, each on a met2 track of its own. A port is on a track exactly where a conductor
    # marked pin that covers the track carries it, because the LEF pin is all of the net's metal, and a track
    # takes one port at most.
    set pinned [concat [dict get $target inputs] [dict get $target outputs]]
    set tracks [dict create]
    set by_track [dict create]
    foreach port $pinned {
        set reaches [dict create]
        dict for {name conductor} $conductors {
            if {[dict exists $conductor pin] && [dict get $conductor pin]} {
                foreach track [viamap::tracks [lindex [dict get $conductor rects] 0]] {
                    dict lappend reaches $track "(= [viamap::symbol $tag n $name] [dict get $index $port])"
                }
            }
        }
        set choices {}
        dict for {track terms} $reaches {
            set choice [viamap::symbol $tag pin $port $track]
            lappend lines "(declare-const $choice Bool)" "(assert (= $choice [viamap::any $terms]))"
            lappend choices $choice
            dict lappend by_track $track $choice
            dict set tracks $choice [list $port $track]
        }
        lappend lines "(assert [viamap::any $choices])"
    }
    dict for {track choices} $by_track {
        if {[llength $choices] > 1} {
            lappend lines "(assert (<= [viamap::count $choices] 1))"
        }
    }
    return [dict create lines $lines placed $placed placements $placements index $index edges $edges tracks $tracks]
}

# solving

# The same question answered with connectivity added lazily: z3 decides the rest, each net's pieces in its
# answer are checked, and every split net adds the constraint that some edge across the split carries the net.
# Each added constraint holds in every connected answer, so the loop ends in a connected answer or in unsat.
proc viamap::solve {base targets {folder ""} {minimize 1} {objectives contacts}} {
    viamap::check_geometry $base
    if {$folder eq ""} {
        set folder [file join build fabric]
    }
    file mkdir $folder
    set preamble [list "(set-option :produce-models true)" "(set-option :rlimit $viamap::rlimit)"]
    foreach option [dict keys [dict get $base options]] {
        lappend preamble "(declare-const [viamap::symbol o $option] Bool)"
    }
    foreach rule [dict get $base rules] {
        set literals [lmap literal $rule {
            expr {[string index $literal 0] eq "!" ? "(not [viamap::symbol o [string range $literal 1 end]])" : [viamap::symbol o $literal]}
        }]
        lappend preamble "(assert [viamap::any $literals])"
    }
    set models {}
    set tag 0
    foreach target $targets {
        set model [viamap::target_model $base $target t[incr tag]]
        lappend models $model
        lappend preamble {*}[dict get $model lines]
    }
    set asked [lmap option [dict keys [dict get $base options]] {viamap::symbol o $option}]
    set tag 0
    foreach model $models {
        incr tag
        lappend asked {*}[dict get $model placed]
        foreach name [dict keys [dict get $base conductors]] {
            lappend asked [viamap::symbol t$tag n $name]
        }
        lappend asked {*}[dict keys [dict get $model placements]] {*}[dict keys [dict get $model tracks]]
    }

    # each objective an integer, bounded from above round by round
    if {!$minimize} {
        set objectives {}
    }
    set costs {}
    foreach objective $objectives {
        set cost [viamap::symbol c [llength $costs]]
        lappend preamble "(declare-const $cost Int)" "(assert (= $cost [viamap::weighted [viamap::objective_terms $base $models $objective]]))"
        lappend costs $cost
        lappend asked $cost
    }

    # Objectives are taken in turn, each bounded below its best answer's value until no answer is left. z3 runs
    # much slower under push and pop, so a bound that leaves no answer is dropped by starting z3 afresh with
    # what still holds: the preamble, the connectivity cuts and the values of the objectives already taken.
    set log [open [file join $folder [dict get $base name].smt2] w]
    set z3 ""
    set kept {}
    set best ""
    set rounds 0
    set level 0
    while 1 {
        if {$z3 eq ""} {
            puts $log "; z3 started"
            if {[catch {open "|z3 -in -smt2 2>@1" r+} z3]} {
                close $log
                viamap::fail "z3 can't be started: $z3"
            }
            fconfigure $z3 -buffering full
            foreach line [concat $preamble $kept] {
                puts $z3 $line
                puts $log $line
            }
            flush $z3
            fconfigure $z3 -buffering line
        }
        if {$best ne "" && $level < [llength $costs]} {
            set cost [lindex $costs $level]
            viamap::send $z3 $log "(assert (< $cost [dict get $best [string trim $cost |]]))"
        }
        incr rounds
        viamap::send $z3 $log "(check-sat)"
        set status [string trim [gets $z3]]
        if {$status eq "unsat"} {
            close $z3
            set z3 ""
            if {$best eq ""} {
                break
            }
            set cost [lindex $costs $level]
            lappend kept "(assert (= $cost [dict get $best [string trim $cost |]]))"
            if {[incr level] >= [llength $costs]} {
                break
            }
            continue
        }
        if {$status ne "sat"} {
            close $z3
            close $log
            viamap::fail "z3 gave '$status' after $rounds rounds, which decides nothing (its rlimit is $viamap::rlimit)"
        }
        viamap::send $z3 $log "(get-value ([join $asked]))\n(echo \"END\")"
        set text ""
        while {[gets $z3 line] >= 0} {
            if {[string trim $line] eq "END"} {
                break
            }
            append text $line \n
        }
        set found [dict create]
        foreach {whole symbol value} [regexp -all -inline {\(\|([^|]+)\| ([^()\s]+)\)} $text] {
            dict set found $symbol $value
        }
        foreach symbol $asked {
            if {![dict exists $found [string trim $symbol |]]} {
                close $z3
                close $log
                viamap::fail "z3's answer lacks $symbol"
            }
        }

        # split nets
        set cuts [viamap::cuts $base $models $found]
        if {[llength $cuts]} {
            foreach cut $cuts {
                lappend kept "(assert $cut)"
                viamap::send $z3 $log [lindex $kept end]
            }
            continue
        }
        set best $found
        if {$level >= [llength $costs]} {
            break
        }
    }
    if {$z3 ne ""} {
        close $z3
    }
    close $log
    if {$best eq ""} {
        return [dict create status unsat rounds $rounds]
    }
    set result [viamap::answer $base $targets $models $best $rounds]
    dict set result costs [lmap cost $costs {dict get $best [string trim $cost |]}]
    return $result
}

proc viamap::send {z3 log text} {
    puts $z3 $text
    puts $log $text
}

# An objective as weighted terms: contacts (each placed contact 1), {options NAME ...} (each named option that is
# on 1), or signal or {signal N} (the diffusion area of each conductor on a net that is no rail, in 0.0001 um2,
# over every target or the first N).
proc viamap::objective_terms {base models objective} {
    set terms {}
    switch -- [lindex $objective 0] {
        contacts {
            foreach model $models {
                foreach symbol [dict get $model placed] {
                    lappend terms 1 $symbol
                }
            }
        }
        options {
            foreach option [lrange $objective 1 end] {
                if {![dict exists $base options $option]} {
                    viamap::fail "the objective names the unknown option $option"
                }
                lappend terms 1 [viamap::symbol o $option]
            }
        }
        signal {
            # the first N targets only, where the objective names N
            set counted [expr {[llength $objective] > 1 ? [lindex $objective 1] : [llength $models]}]
            if {![string is integer -strict $counted] || $counted < 1 || $counted > [llength $models]} {
                viamap::fail "the signal objective counts '[lindex $objective 1]' targets of [llength $models]"
            }
            set tag 0
            foreach model [lrange $models 0 [expr {$counted - 1}]] {
                incr tag
                set vpwr [dict get $model index VPWR]
                set vgnd [dict get $model index VGND]
                dict for {name conductor} [dict get $base conductors] {
                    if {![dict exists $conductor area]} {
                        continue
                    }
                    set n [viamap::symbol t$tag n $name]
                    lappend terms [expr {round([dict get $conductor area] * 10000)}] "(and (> $n 0) (not (= $n $vpwr)) (not (= $n $vgnd)))"
                }
            }
        }
        default {
            viamap::fail "unknown objective '[lindex $objective 0]'"
        }
    }
    return $terms
}

proc viamap::weighted {terms} {
    if {![llength $terms]} {
        return 0
    }
    set parts [lmap {weight term} $terms {string cat "(ite " $term " " $weight " 0)"}]
    return [expr {[llength $parts] == 1 ? [lindex $parts 0] : "(+ [join $parts])"}]
}

# the constraints that a split net in this answer must be joined across one of its splits
proc viamap::cuts {base models found} {
    set cuts {}
    set tag 0
    foreach model $models {
        incr tag
        set net [dict create]
        foreach name [dict keys [dict get $base conductors]] {
            dict set net $name [dict get $found t$tag.n.$name]
        }
        # pieces of each net through active edges
        set part [dict create]
        set parts [dict create]
        foreach name [dict keys $net] {
            if {[dict get $net $name] == 0 || [dict exists $part $name]} {
                continue
            }
            set members [list $name]
            dict set part $name $name
            for {set i 0} {$i < [llength $members]} {incr i} {
                set here [lindex $members $i]
                if {![dict exists [dict get $model edges] $here]} {
                    continue
                }
                foreach edge [dict get $model edges $here] {
                    lassign $edge active other
                    if {[dict exists $part $other] || [dict get $net $other] != [dict get $net $here]} {
                        continue
                    }
                    if {![viamap::holds $active $found]} {
                        continue
                    }
                    dict set part $other $name
                    lappend members $other
                }
            }
            dict lappend parts [dict get $net $name] $members
        }
        dict for {k groups} $parts {
            if {[llength $groups] < 2} {
                continue
            }
            foreach group $groups {
                set inside [dict create]
                foreach member $group {
                    dict set inside $member 1
                }
                set crossing {}
                foreach member $group {
                    if {![dict exists [dict get $model edges] $member]} {
                        continue
                    }
                    foreach edge [dict get $model edges $member] {
                        lassign $edge active other
                        if {![dict exists $inside $other]} {
                            lappend crossing "(and $active (= [viamap::symbol t$tag n $member] $k) (= [viamap::symbol t$tag n $other] $k))"
                        }
                    }
                }
                set first [lindex $group 0]
                set other [lindex [lindex $groups [expr {$group eq [lindex $groups 0] ? 1 : 0}]] 0]
                lappend cuts "(=> (and (= [viamap::symbol t$tag n $first] $k) (= [viamap::symbol t$tag n $other] $k)) [viamap::any $crossing])"
            }
        }
    }
    return $cuts
}

# the truth of an edge's activity term in an answer: true, one symbol, or (and symbols)
proc viamap::holds {term found} {
    if {$term eq "true"} {
        return 1
    }
    foreach symbol [regexp -all -inline {\|[^|]+\|} $term] {
        if {[dict get $found [string trim $symbol |]] ne "true"} {
            return 0
        }
    }
    return 1
}

proc viamap::answer {base targets models found rounds} {
    set result [dict create status sat options {} targets {} rounds $rounds]
    foreach option [dict keys [dict get $base options]] {
        dict set result options $option [expr {[dict get $found o.$option] eq "true"}]
    }
    set tag 0
    foreach model $models target $targets {
        incr tag
        set contacts {}
        foreach symbol [dict get $model placed] {
            if {[dict get $found [string trim $symbol |]] eq "true"} {
                lappend contacts [lindex [split [string trim $symbol |] .] end]
            }
        }
        set names [dict create]
        dict for {net k} [dict get $model index] {
            dict set names $k $net
        }
        set nets [dict create]
        foreach name [dict keys [dict get $base conductors]] {
            set k [dict get $found t$tag.n.$name]
            if {$k != 0} {
                dict set nets $name [dict get $names $k]
            }
        }
        set placements {}
        dict for {symbol placement} [dict get $model placements] {
            if {[dict get $found [string trim $symbol |]] eq "true"} {
                lappend placements $placement
            }
        }
        set tracks [dict create]
        dict for {symbol entry} [dict get $model tracks] {
            lassign $entry port track
            if {[dict get $found [string trim $symbol |]] eq "true" && ![dict exists $tracks $port]} {
                dict set tracks $port $track
            }
        }
        dict lappend result targets [dict create name [dict get $target name] contacts [lsort $contacts] nets $nets \
            placements $placements tracks $tracks]
    }
    return $result
}

# The base with its options decided: what is absent is dropped, and what is present stays for good.
proc viamap::freeze {base chosen} {
    dict for {option value} $chosen {
        if {![dict exists $base options $option]} {
            viamap::fail "the choice names the unknown option $option"
        }
    }
    foreach option [dict keys [dict get $base options]] {
        if {![dict exists $chosen $option]} {
            viamap::fail "the choice leaves the option $option undecided"
        }
    }
    set on [dict create]
    dict for {option value} $chosen {
        if {$value} {
            dict set on $option 1
        }
    }
    set present [list apply {{on entry} {
        if {![dict exists $entry when]} {
            return 1
        }
        foreach option [dict get $entry when] {
            if {![dict exists $on $option]} {
                return 0
            }
        }
        return 1
    }}]
    set frozen [dict create name [dict get $base name] conductors {} devices [dict get $base devices] contacts {} links {} options {} rules {}]
    foreach key {sites diffusion} {
        if {[dict exists $base $key]} {
            dict set frozen $key [dict get $base $key]
        }
    }
    dict for {name conductor} [dict get $base conductors] {
        if {![{*}$present $on $conductor]} {
            continue
        }
        if {[dict exists $conductor optional_rects]} {
            # rects may list the optional rectangles too; those stay only where their option is on
            set optional [dict values [dict get $conductor optional_rects]]
            set kept [lmap rect [dict get $conductor rects] {
                if {$rect in $optional} continue
                set rect
            }]
            foreach {option rect} [dict get $conductor optional_rects] {
                if {[dict exists $on $option] && $rect ni $kept} {
                    lappend kept $rect
                }
            }
            dict set conductor rects $kept
            dict unset conductor optional_rects
        }
        dict unset conductor when
        dict set frozen conductors $name $conductor
    }
    foreach section {links contacts} {
        dict for {name entry} [dict get $base $section] {
            if {![{*}$present $on $entry]} {
                continue
            }
            set ends [dict get $entry joins]
            if {![dict exists $frozen conductors [lindex $ends 0]] || ![dict exists $frozen conductors [lindex $ends 1]]} {
                continue
            }
            dict unset entry when
            dict set frozen $section $name $entry
        }
    }
    return $frozen
}
