# Base block families for the via-map tool: geometry from the row template, open choices as options
source [file join [file dirname [info script]] .. tech zr_template.tcl]

namespace eval family {
    # li1 levels between the N and P contacts, {bottom top}; a gate's poly pad sits on one of them
    variable levels {1 {0.825 0.995} 2 {1.245 1.415}}
    variable contact_half 0.085
    variable line_bottom 0.435
    variable line_top 1.945
    variable line_pitch 0.37
    variable li1_pitch 0.34
    variable pad_pitch 0.48
    # the gencell's diffusion beyond an end contact
    variable diff_beyond_contact 0.06
}

proc family::r {args} {
    return [lmap value $args {format %.3f $value}]
}

# whether a line at x covers a met2 track with room for a via
proc family::near_track {x reach} {
    set offset [expr {[zr::nm $x] - [zr::nm $zr::met2_offset]}]
    set pitch [zr::nm $zr::met2_pitch]
    set away [expr {$offset % $pitch}]
    return [expr {min($away, $pitch - $away) <= [zr::nm $reach]}]
}

proc family::on_track {x} {
    set offset [expr {[zr::nm $x] - [zr::nm $zr::met2_offset]}]
    return [expr {$offset >= 0 && $offset % [zr::nm $zr::met2_pitch] == 0}]
}

# VGND and VPWR as conductors: the rails of a cell of the given width, with a branch over each column end
proc family::rails {width columns} {
    set height $zr::row_height
    set rail_half [expr {$zr::rail_width / 2.0}]
    set vgnd [list [family::r 0 -$rail_half $width $rail_half]]
    set vpwr [list [family::r 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]]]
    foreach x $columns {
        lappend vgnd [family::r {*}[lindex [zr::rail_mcon VGND $x] 1]]
        lappend vpwr [family::r {*}[lindex [zr::rail_mcon VPWR $x] 1]]
    }
    return [dict create VGND [dict create layer met1 kind rail net VGND rects $vgnd] \
        VPWR [dict create layer met1 kind rail net VPWR rects $vpwr]]
}

# A base of diffusion islands under met1 lines. spec holds sites, gates (the x of each gate, left to right),
# islands (lists of gate numbers from 1, each a strip whose neighbouring gates share a column) and lines (the
# x of met1 lines that stand over no column). Every column has a met1 line over it, which may be whole or split
# into a lower part (N contact and level 1) and an upper part (level 2 and P contact). Lines on met2 tracks are
# pins. Each gate has one poly pad, on level 1 or level 2, and gates too close for two pads side by side use
# different levels. Each level is cut into li1 pieces at the lines and gates, and pieces closer than the li1
# pitch must be one piece.
proc family::base {name spec} {
    variable contact_half
    variable line_bottom
    variable line_top
    variable line_pitch
    variable li1_pitch
    variable pad_pitch
    variable diff_beyond_contact
    # a base's own levels and line width leave the family's defaults as they are
    set levels [dict get [dict merge [list levels $family::levels] $spec] levels]
    set site $zr::site_width
    set height $zr::row_height
    set sites [dict get $spec sites]
    set width [expr {$sites * $site}]
    set gates [dict get $spec gates]
    set w $zr::base_w
    set nb $zr::ndiff_bottom
    set pt $zr::pdiff_top
    set li_beyond $zr::gencell_li_beyond_diff
    set edge_li $zr::edge_li
    set spacing [expr {[dict get [dict merge {pitch 0.46} $spec] pitch] / 2.0}]
    set line_half [expr {[dict get [dict merge {line_width 0.29} $spec] line_width] / 2.0}]
    set pin_reach [expr {$line_half - 0.03}]

    set conductors [dict create]
    set devices [dict create]
    set contacts [dict create]
    set links [dict create]
    set options [dict create]
    set rules {}

    # columns: each island's gates one contacted pitch apart, with a column on either side of each gate
    set columns {}
    set pairs [dict create]
    set island_pitches [dict get [dict merge [list island_pitches [lrepeat [llength [dict get $spec islands]] [expr {2 * $spacing}]]] $spec] island_pitches]
    foreach island [dict get $spec islands] island_pitch $island_pitches {
        set previous ""
        set spacing [expr {$island_pitch / 2.0}]
        foreach gate $island {
            set x [lindex $gates [expr {$gate - 1}]]
            if {$previous ne "" && [zr::nm [expr {$x - $previous}]] != [zr::nm [expr {2 * $spacing}]]} {
                error "$name: gates $island are not one contacted pitch apart"
            }
            if {$previous eq ""} {
                lappend columns [expr {$x - $spacing}]
            }
            set left [expr {[llength $columns] - 1}]
            lappend columns [expr {$x + $spacing}]
            dict set pairs $gate [list $left [expr {$left + 1}]]
            set previous $x
        }
    }
    set first [expr {[lindex $columns 0] - 0.15}]
    set last [expr {[lindex $columns end] + 0.15}]

    # Each column's diffusion runs from gate edge to gate edge, or past an end contact. Its area on a signal
    # net adds junction leakage, which the study weighs.
    set beyond [expr {$contact_half + $diff_beyond_contact}]
    set extents [lmap x $columns {list [expr {$x - $beyond}] [expr {$x + $beyond}]}]
    set extents [dict create nfet $extents pfet $extents]
    dict for {gate ends} $pairs {
        set x [lindex $gates [expr {$gate - 1}]]
        lassign $ends left right
        foreach type {nfet pfet} {
            set half [expr {[set zr::${type}_l] / 2.0}]
            set spans [dict get $extents $type]
            lset spans $left 1 [expr {$x - $half}]
            lset spans $right 0 [expr {$x + $half}]
            dict set extents $type $spans
        }
    }

    # rails with a branch over each column end
    set conductors [dict merge $conductors [family::rails $width $columns]]

    # Line widths: each line is widened until a met2 track lies 0.03 um inside it, where its neighbours leave room
    set extra [dict get [dict merge {lines {}} $spec] lines]
    set xs [lsort -real [concat $columns $extra]]
    set half [dict create]
    foreach x $xs {
        set offset [expr {[zr::nm $x] - [zr::nm $zr::met2_offset]}]
        set pitch_nm [zr::nm $zr::met2_pitch]
        set away [expr {($offset % $pitch_nm + $pitch_nm) % $pitch_nm}]
        set away [expr {min($away, $pitch_nm - $away) / 1000.0}]
        dict set half $x [expr {max($line_half, $away + 0.03)}]
    }
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a - [dict get $half $a] - [dict get $half $b] < 0.14 - 1e-9} {
            foreach x [list $a $b] {
                if {[dict get $half $x] > $line_half} {
                    dict set half $x $line_half
                }
            }
        }
    }

    # columns, their rail contacts and their lines
    set level1 [dict get $levels 1]
    set level2 [dict get $levels 2]
    set lo_top [expr {[lindex $level1 1] + 0.03}]
    set hi_bottom [expr {[lindex $level2 0] - 0.03}]
    set positions {}
    set k 0
    foreach x $columns {
        incr k
        set xl [expr {$x - $contact_half}]
        set xr [expr {$x + $contact_half}]
        lassign [lindex [dict get $extents nfet] [expr {$k - 1}]] a b
        set n_area [format %.4f [expr {($b - $a) * $w}]]
        lassign [lindex [dict get $extents pfet] [expr {$k - 1}]] a b
        set p_area [format %.4f [expr {($b - $a) * $w}]]
        dict set conductors N$k [dict create layer li1 kind column area $n_area rects [list [family::r $xl $edge_li $xr [expr {$nb + $w + $li_beyond}]]]]
        dict set conductors P$k [dict create layer li1 kind column area $p_area rects [list [family::r $xl [expr {$pt - $w - $li_beyond}] $xr [expr {$height - $edge_li}]]]]
        dict set contacts N${k}_rail [dict create layer mcon joins [list N$k VGND] rect [family::r {*}[lindex [zr::rail_mcon VGND $x] 0]]]
        dict set contacts P${k}_rail [dict create layer mcon joins [list P$k VPWR] rect [family::r {*}[lindex [zr::rail_mcon VPWR $x] 0]]]

        set ll [expr {$x - [dict get $half $x]}]
        set lr [expr {$x + [dict get $half $x]}]
        set pin [family::near_track $x [expr {[dict get $half $x] - 0.03}]]
        if {[dict exists $spec parts] && [dict get $spec parts] == 4} {
            # four parts: N contact, level 1, level 2, P contact, each joined to the next by option
            set bands [list Nc [list $line_bottom [expr {$line_bottom + 0.23}]] \
                lo [list [expr {[lindex $level1 0] - 0.03}] $lo_top] \
                hi [list $hi_bottom [expr {[lindex $level2 1] + 0.03}]] \
                Pc [list [expr {$line_top - 0.23}] $line_top]]
            set previous ""
            foreach {part band} $bands {
                lassign $band bottom top
                set covers 0
                foreach track {0.51 0.85 1.19 1.53 1.87} {
                    if {$track - 0.03 >= $bottom - 1e-9 && $track + 0.03 <= $top + 1e-9} {
                        set covers 1
                    }
                }
                dict set conductors L${k}$part [dict create layer met1 kind line pin [expr {$pin && $covers}] rects [list [family::r $ll $bottom $lr $top]]]
                if {$previous ne ""} {
                    lassign $previous before before_top
                    dict set options join_L${k}$part {}
                    dict set links L${k}${before}_$part [dict create joins [list L${k}$before L${k}$part] when join_L${k}$part rects [list [family::r $ll $before_top $lr $bottom]]]
                }
                set previous [list $part $top]
            }
            set n_line L${k}Nc
            set p_line L${k}Pc
        } else {
            dict set conductors L${k}lo [dict create layer met1 kind line pin $pin rects [list [family::r $ll $line_bottom $lr $lo_top]]]
            dict set conductors L${k}hi [dict create layer met1 kind line pin $pin rects [list [family::r $ll $hi_bottom $lr $line_top]]]
            dict set options whole$k {}
            dict set links L${k}whole [dict create joins [list L${k}lo L${k}hi] when whole$k rects [list [family::r $ll $lo_top $lr $hi_bottom]]]
            set n_line L${k}lo
            set p_line L${k}hi
        }
        dict set contacts N${k}_line [dict create layer mcon joins [list N$k $n_line] rect [family::r $xl [expr {$line_bottom + 0.03}] $xr [expr {$line_bottom + 0.2}]]]
        dict set contacts P${k}_line [dict create layer mcon joins [list P$k $p_line] rect [family::r $xl [expr {$line_top - 0.2}] $xr [expr {$line_top - 0.03}]]]
        lappend positions [list $x line L${k}lo L${k}hi]
    }

    # lines over no column, whole
    set k 0
    foreach x [dict get [dict merge {lines {}} $spec] lines] {
        set line E[incr k]
        set h [dict get $half $x]
        dict set conductors $line [dict create layer met1 kind line pin [family::near_track $x [expr {$h - 0.03}]] rects [list [family::r [expr {$x - $h}] $line_bottom [expr {$x + $h}] $line_top]]]
        lappend positions [list $x line $line $line]
    }
    set lines [lsort -real [lmap position $positions {lindex $position 0}]]
    foreach a $lines b [lrange $lines 1 end] {
        if {$b ne "" && $b - $a - [dict get $half $a] - [dict get $half $b] < 0.14 - 1e-9} {
            error "$name: lines at $a and $b are closer than the met1 spacing"
        }
    }
    if {[lindex $lines 0] - [dict get $half [lindex $lines 0]] < 0.07 - 1e-9 || [lindex $lines end] + [dict get $half [lindex $lines end]] > $width - 0.07 + 1e-9} {
        error "$name: a line comes within half the met1 spacing of the cell's side"
    }
    if {$first < 0.135 - 1e-9 || $last > $width - 0.135 + 1e-9} {
        error "$name: the diffusion comes within 0.135 um of the cell's side"
    }

    # devices, gates and their pads
    set k 0
    foreach x $gates {
        incr k
        # a pad on each level reaches the midpoint between them, so that two pads make one tall pad
        set middle [expr {([lindex [dict get $levels 1] 1] + [lindex [dict get $levels 2] 0]) / 2.0}]
        set pads {}
        foreach level {1 2} {
            lassign [dict get $levels $level] bottom top
            set pad [family::r [expr {$x - 0.135}] [expr {$level == 1 ? $bottom - 0.08 : $middle}] [expr {$x + 0.135}] [expr {$level == 1 ? $middle : $top + 0.08}]]
            dict set options pad${level}_$k {}
            lappend pads pad${level}_$k $pad
        }
        lappend rules [list pad1_$k pad2_$k]
        set line [family::r [expr {$x - 0.075}] [expr {$nb - 0.13}] [expr {$x + 0.075}] [expr {$pt + 0.13}]]
        dict set conductors G$k [dict create layer poly kind gate rects [concat [list $line] [dict values $pads]] optional_rects $pads]
        lassign [dict get $pairs $k] left right
        incr left
        incr right
        dict set devices MN$k [dict create type nfet gate G$k diffusion [list N$left N$right] pair $k]
        dict set devices MP$k [dict create type pfet gate G$k diffusion [list P$left P$right] pair $k]
        lappend positions [list $x gate G$k]
    }
    # A gate far enough from its neighbours has one tall pad that reaches both levels, where needed. Gates too
    # close together take one level each, and neighbours different ones.
    for {set i 0} {$i < [llength $gates]} {incr i} {
        set alone 1
        foreach other $gates {
            if {$other != [lindex $gates $i] && abs($other - [lindex $gates $i]) < $pad_pitch - 1e-9} {
                set alone 0
            }
        }
        if {!$alone} {
            lappend rules [list !pad1_[expr {$i + 1}] !pad2_[expr {$i + 1}]]
        }
    }
    for {set i 0} {$i < [llength $gates]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $gates]} {incr j} {
            if {abs([lindex $gates $j] - [lindex $gates $i]) < $pad_pitch - 1e-9} {
                lappend rules [list !pad1_[expr {$i + 1}] !pad1_[expr {$j + 1}]] [list !pad2_[expr {$i + 1}] !pad2_[expr {$j + 1}]]
            }
        }
    }

    # li1 levels: a piece at each position, neighbouring pieces joined by option, pieces too close joined
    set positions [lsort -real -index 0 $positions]
    set gate_pieces [dict create]
    foreach level {1 2} {
        lassign [dict get $levels $level] bottom top
        set pieces {}
        foreach position $positions {
            lassign $position x kind
            if {$kind eq "line"} {
                set line [lindex $position [expr {$level == 1 ? 2 : 3}]]
                set piece V${level}_$line
                dict set contacts ${piece}_up [dict create layer mcon joins [list $piece $line] when $piece rect [family::r [expr {$x - $contact_half}] $bottom [expr {$x + $contact_half}] $top]]
            } else {
                set gate [lindex $position 2]
                set piece V${level}_$gate
                dict set contacts ${piece}_gate [dict create layer licon joins [list $gate $piece] when [list $piece pad${level}_[string range $gate 1 end]] rect [family::r [expr {$x - $contact_half}] $bottom [expr {$x + $contact_half}] $top]]
            }
            dict set options $piece {}
            dict set conductors $piece [dict create layer li1 kind level when $piece rects [list [family::r [expr {$x - $contact_half}] $bottom [expr {$x + $contact_half}] $top]]]
            lappend pieces [list $piece $x]
        }
        set bridges {}
        foreach a [lrange $pieces 0 end-1] b [lrange $pieces 1 end] {
            lassign $a before before_x
            lassign $b piece x
            set bridge ${before}_$piece
            lappend bridges $bridge
            dict set options $bridge {}
            dict set links $bridge [dict create joins [list $before $piece] when $bridge rects [list [family::r [expr {$before_x + $contact_half}] $bottom [expr {$x - $contact_half}] $top]]]
            lappend rules [list !$bridge $before] [list !$bridge $piece]
        }
        for {set i 0} {$i < [llength $pieces]} {incr i} {
            set piece [lindex $pieces $i 0]
            if {[string match V${level}_G* $piece]} {
                set sides {}
                if {$i > 0} {
                    lappend sides [lindex $bridges [expr {$i - 1}]]
                }
                if {$i < [llength $bridges]} {
                    lappend sides [lindex $bridges $i]
                }
                dict set gate_pieces $piece [list $level [string range $piece [string length V${level}_G] end] $sides]
            }
        }
        for {set i 0} {$i < [llength $pieces]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $pieces]} {incr j} {
                lassign [lindex $pieces $i] a ax
                lassign [lindex $pieces $j] b bx
                if {$bx - $ax >= $li1_pitch - 1e-9} {
                    break
                }
                foreach bridge [lrange $bridges $i [expr {$j - 1}]] {
                    lappend rules [list !$a !$b $bridge]
                }
            }
        }
    }

    # li1 risers between the levels at positions far enough from their neighbours
    if {[dict exists $spec risers] && [dict get $spec risers]} {
        lassign [dict get $levels 1] bottom1 top1
        lassign [dict get $levels 2] bottom2 top2
        set xs [lsort -real [lmap position $positions {lindex $position 0}]]
        foreach position $positions {
            lassign $position x kind
            set near 0
            foreach other $xs {
                if {$other != $x && abs($other - $x) < $li1_pitch - 1e-9} {
                    set near 1
                }
            }
            if {$near} {
                continue
            }
            if {$kind eq "line"} {
                set lower V1_[lindex $position 2]
                set upper V2_[lindex $position 3]
            } else {
                set lower V1_[lindex $position 2]
                set upper V2_[lindex $position 2]
            }
            set riser rise_$lower
            dict set options $riser {}
            dict set links $riser [dict create joins [list $lower $upper] when $riser rects [list [family::r [expr {$x - $contact_half}] $top1 [expr {$x + $contact_half}] $bottom2]]]
            lappend rules [list !$riser $lower] [list !$riser $upper]
        }
    }

    # A gate's licon needs li1 0.08 um past it on two opposite sides: the bridges to both neighbours, or a
    # tall piece reaching 0.08 um above and below its level. A tall piece keeps the li1 spacing from every
    # other li1 shape that may be present without joining it.
    set talls {}
    dict for {piece entry} $gate_pieces {
        lassign $entry level k sides
        lassign [dict get $levels $level] bottom top
        set x [lindex $gates [expr {$k - 1}]]
        set tall tall${level}_$k
        set rect [family::r [expr {$x - $contact_half}] [expr {$bottom - 0.08}] [expr {$x + $contact_half}] [expr {$top + 0.08}]]
        dict set options $tall {}
        dict set conductors $piece optional_rects [list $tall $rect]
        lappend rules [list !$tall $piece]
        foreach side $sides {
            lappend rules [list !$piece !pad${level}_$k $tall $side]
        }
        if {[llength $sides] < 2} {
            lappend rules [list !$piece !pad${level}_$k $tall]
        }
        lappend talls [list $tall $piece $rect]
    }
    foreach entry $talls {
        lassign $entry tall piece rect
        set others {}
        dict for {other_name conductor} $conductors {
            if {$other_name ne $piece && [dict get $conductor layer] eq "li1"} {
                foreach other [dict get $conductor rects] {
                    lappend others [dict get [dict merge {when {}} $conductor] when] $other
                }
            }
        }
        dict for {link_name link} $links {
            if {$piece ni [dict get $link joins] && [dict get $conductors [lindex [dict get $link joins] 0] layer] eq "li1"} {
                foreach other [dict get $link rects] {
                    lappend others [dict get [dict merge {when {}} $link] when] $other
                }
            }
        }
        foreach second $talls {
            if {[lindex $second 0] ne $tall} {
                lappend others [list [lindex $second 0]] [lindex $second 2]
            }
        }
        foreach {when other} $others {
            if {[viamap::gap $rect $other] < $viamap::li1_space - 1e-9} {
                lappend rules [concat [list !$tall] [lmap option $when {string cat ! $option}]]
            }
        }
    }

    set diffusion {}
    foreach island [dict get $spec islands] island_pitch $island_pitches {
        lappend diffusion [dict create gates [lmap gate $island {lindex $gates [expr {$gate - 1}]}] pitch $island_pitch]
    }

    return [dict create name $name sites $sites conductors $conductors devices $devices contacts $contacts \
        links $links options $options rules $rules diffusion $diffusion]
}

# Lines over the gates. Every gate has a met1 line over it, whole or split as in family::base, and reaches it
# through a poly pad whose licon sits under the line (stacked with the mcon). Each column reaches the line of
# one neighbouring gate, or an edge line, through an li1 stub at its N contact and another at its P contact,
# which the contacted pitch leaves room for between the columns. Levels are pieces at the lines only.
proc family::gate_lines {name spec} {
    variable levels
    variable contact_half
    variable line_bottom
    variable line_top
    variable li1_pitch
    set site $zr::site_width
    set height $zr::row_height
    set sites [dict get $spec sites]
    set width [expr {$sites * $site}]
    set gates [dict get $spec gates]
    set w $zr::base_w
    set nb $zr::ndiff_bottom
    set pt $zr::pdiff_top
    set li_beyond $zr::gencell_li_beyond_diff
    set edge_li $zr::edge_li
    set pitch [dict get $spec pitch]
    set spacing [expr {$pitch / 2.0}]
    set line_half [expr {[dict get $spec line_width] / 2.0}]
    set pin_reach [expr {$line_half - 0.03}]

    set conductors [dict create]
    set devices [dict create]
    set contacts [dict create]
    set links [dict create]
    set options [dict create]
    set rules {}

    # one island: columns between the gates
    set columns [list [expr {[lindex $gates 0] - $spacing}]]
    foreach x $gates {
        lappend columns [expr {$x + $spacing}]
    }
    if {[lindex $columns 0] - 0.15 < 0.135 - 1e-9 || [lindex $columns end] + 0.15 > $width - 0.135 + 1e-9} {
        error "$name: the diffusion comes within 0.135 um of the cell's side"
    }

    # rails with a branch over each column end
    set conductors [dict merge $conductors [family::rails $width $columns]]

    # lines over the gates and at the edges
    set level1 [dict get $levels 1]
    set level2 [dict get $levels 2]
    set lo_top [expr {[lindex $level1 1] + 0.03}]
    set hi_bottom [expr {[lindex $level2 0] - 0.03}]
    set lines {}
    set k 0
    foreach x $gates {
        incr k
        lappend lines [list $x L$k]
    }
    set k 0
    foreach x [dict get [dict merge {lines {}} $spec] lines] {
        lappend lines [list $x E[incr k]]
    }
    set lines [lsort -real -index 0 $lines]
    foreach entry $lines {
        lassign $entry x line
        set ll [expr {$x - $line_half}]
        set lr [expr {$x + $line_half}]
        set pin [family::near_track $x $pin_reach]
        if {$ll < 0.07 - 1e-9 || $lr > $width - 0.07 + 1e-9} {
            error "$name: line $line comes within half the met1 spacing of the cell's side"
        }
        dict set conductors ${line}lo [dict create layer met1 kind line pin $pin rects [list [family::r $ll $line_bottom $lr $lo_top]]]
        dict set conductors ${line}hi [dict create layer met1 kind line pin $pin rects [list [family::r $ll $hi_bottom $lr $line_top]]]
        dict set options whole_$line {}
        dict set links ${line}whole [dict create joins [list ${line}lo ${line}hi] when whole_$line rects [list [family::r $ll $lo_top $lr $hi_bottom]]]
    }
    foreach a [lrange $lines 0 end-1] b [lrange $lines 1 end] {
        if {[lindex $b 0] - [lindex $a 0] < 2 * $line_half + 0.14 - 1e-9} {
            error "$name: lines [lindex $a 1] and [lindex $b 1] are too close"
        }
    }

    # columns with stubs toward a neighbouring line at each contact
    set n_stub [list [expr {$line_bottom + 0.03}] [expr {$line_bottom + 0.2}]]
    set p_stub [list [expr {$line_top - 0.2}] [expr {$line_top - 0.03}]]
    set k 0
    set stubs [dict create]
    foreach x $columns {
        incr k
        set xl [expr {$x - $contact_half}]
        set xr [expr {$x + $contact_half}]
        set n_rects [list [family::r $xl $edge_li $xr [expr {$nb + $w + $li_beyond}]]]
        set p_rects [list [family::r $xl [expr {$pt - $w - $li_beyond}] $xr [expr {$height - $edge_li}]]]
        foreach entry $lines {
            lassign $entry lx line
            if {abs($lx - $x) > $spacing + 1e-9 || ![dict get [dict merge {stubs 1} $spec] stubs]} {
                continue
            }
            set a [expr {min($x, $lx) - $contact_half}]
            set b [expr {max($x, $lx) + $contact_half}]
            lappend n_rects [family::r $a {*}[lindex $n_stub 0] $b [lindex $n_stub 1]]
            lappend p_rects [family::r $a [lindex $p_stub 0] $b [lindex $p_stub 1]]
            foreach side {N P} row [list $n_stub $p_stub] part {lo hi} {
                set option ${side}stub_${k}_$line
                dict set options $option {}
                dict lappend stubs $side$k $option
                dict lappend stubs $side$line $option
                dict set contacts ${side}${k}_$line [dict create layer mcon joins [list $side$k $line$part] when $option rect [family::r [expr {$lx - $contact_half}] [lindex $row 0] [expr {$lx + $contact_half}] [lindex $row 1]]]
            }
        }
        dict set conductors N$k [dict create layer li1 kind column rects $n_rects]
        dict set conductors P$k [dict create layer li1 kind column rects $p_rects]
        dict set contacts N${k}_rail [dict create layer mcon joins [list N$k VGND] rect [family::r {*}[lindex [zr::rail_mcon VGND $x] 0]]]
        dict set contacts P${k}_rail [dict create layer mcon joins [list P$k VPWR] rect [family::r {*}[lindex [zr::rail_mcon VPWR $x] 0]]]
    }
    # a column's stub goes one way, and one line takes one stub at each contact row
    dict for {key group} $stubs {
        for {set i 0} {$i < [llength $group]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $group]} {incr j} {
                lappend rules [list ![lindex $group $i] ![lindex $group $j]]
            }
        }
    }

    # gates, their pads under their lines, and the devices
    set k 0
    foreach x $gates {
        incr k
        set pads [list [family::r [expr {$x - 0.135}] [expr {[lindex $level1 0] - 0.08}] [expr {$x + 0.135}] [expr {[lindex $level2 1] + 0.08}]]]
        dict set conductors G$k [dict create layer poly kind gate rects [concat [list [family::r [expr {$x - 0.075}] [expr {$nb - 0.13}] [expr {$x + 0.075}] [expr {$pt + 0.13}]]] $pads]]
        dict set devices MN$k [dict create type nfet gate G$k diffusion [list N$k N[expr {$k + 1}]] pair $k]
        dict set devices MP$k [dict create type pfet gate G$k diffusion [list P$k P[expr {$k + 1}]] pair $k]
    }

    # levels: a piece at each line, bridges between neighbouring pieces, risers between the levels
    foreach level {1 2} {
        lassign [dict get $levels $level] bottom top
        set previous ""
        foreach entry $lines {
            lassign $entry x line
            set piece V${level}_$line
            dict set options $piece {}
            dict set conductors $piece [dict create layer li1 kind level when $piece rects [list [family::r [expr {$x - $contact_half}] $bottom [expr {$x + $contact_half}] $top]]]
            set rect [family::r [expr {$x - $contact_half}] $bottom [expr {$x + $contact_half}] $top]
            dict set contacts ${piece}_up [dict create layer mcon joins [list $piece $line[expr {$level == 1 ? "lo" : "hi"}]] when $piece rect $rect]
            if {[string index $line 0] eq "L"} {
                dict set contacts ${piece}_gate [dict create layer licon joins [list G[string range $line 1 end] $piece] when $piece rect $rect]
            }
            if {$previous ne ""} {
                lassign $previous before before_x
                set bridge ${before}_$piece
                dict set options $bridge {}
                dict set links $bridge [dict create joins [list $before $piece] when $bridge rects [list [family::r [expr {$before_x + $contact_half}] $bottom [expr {$x - $contact_half}] $top]]]
                lappend rules [list !$bridge $before] [list !$bridge $piece]
                if {$x - $before_x < $li1_pitch - 1e-9} {
                    lappend rules [list !$before !$piece $bridge]
                }
            }
            set previous [list $piece $x]
        }
    }
    foreach entry $lines {
        lassign $entry x line
        set riser rise_$line
        dict set options $riser {}
        dict set links $riser [dict create joins [list V1_$line V2_$line] when $riser rects [list [family::r [expr {$x - $contact_half}] [lindex $level1 1] [expr {$x + $contact_half}] [lindex $level2 0]]]]
        lappend rules [list !$riser V1_$line] [list !$riser V2_$line]
    }

    return [dict create name $name sites $sites conductors $conductors devices $devices contacts $contacts \
        links $links options $options rules $rules]
}

