#!/usr/bin/env tclsh
# the tables bench's deck: tclsh benches/tables.tcl writes benches/tables.sp, and "check" compares them

source [file join [file dirname [file normalize [info script]]] .. tech zr_template.tcl]
source [file join [file dirname [file normalize [info script]]] .. char cells.tcl]
source [file join [file dirname [file normalize [info script]]] .. char arcs.tcl]
source [file join [file dirname [file normalize [info script]]] .. char decks.tcl]
source [file join [file dirname [file normalize [info script]]] deck.tcl]

namespace eval tables {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable deck_path benches/tables.sp

    # Points of every table, as positions on the characteriser's axes counted from 0, "last" for the last index.
    # A position halfway between two indices (2.5) is the geometric mean of their values. Settled points are
    # {slew load} pairs. Between index points, the middle of every slew interval is taken at each of
    # between_loads, and the middle of every load interval at each of between_slews.
    variable settled {0 0 last 0}
    variable between_loads {0.5 4.5 8.5 12.5}
    variable between_slews {0 4 last}

    # a table value is within max(share * |ngspice|, least_ps) of ngspice
    variable share 0.05
    variable least_ps 2.0
}

# the value at a position of an axis: an index, "last", or halfway between two indices
proc tables::axis_value {axis position} {
    set last [expr {[llength $axis] - 1}]
    if {$position eq "last"} {
        set position $last
    }
    if {![string is double -strict $position] || $position < 0 || $position > $last} {
        error "'$position' is no position on an axis of [llength $axis] values"
    }
    set low [expr {int(floor($position))}]
    if {$position == $low} {
        return [lindex $axis $low]
    }
    if {$position - $low != 0.5} {
        error "'$position' is neither an index nor halfway between two"
    }
    return [format %.6g [expr {sqrt([lindex $axis $low] * [lindex $axis [expr {$low + 1}]])}]]
}

# the bench's points as a list of kind, slew position and load position
proc tables::points {} {
    variable settled
    variable between_loads
    variable between_slews
    set points {}
    foreach {slew load} $settled {
        lappend points settled $slew $load
    }
    for {set k 0} {$k < [llength $decks::slews] - 1} {incr k} {
        foreach load $between_loads {
            lappend points between [expr {$k + 0.5}] $load
        }
    }
    for {set k 0} {$k < [llength $decks::load_positions] - 1} {incr k} {
        foreach slew $between_slews {
            lappend points between $slew [expr {$k + 0.5}]
        }
    }
    return $points
}

# the deck's points: {name kind slew_position load_position slew_ns}
proc tables::point_list {{points ""}} {
    if {$points eq ""} {
        set points [tables::points]
    }
    set listed {}
    set index 0
    foreach {kind slew load} $points {
        if {$kind ni {settled between}} {
            error "a point of kind '$kind': the kinds are settled and between"
        }
        lappend listed [list p$index $kind $slew $load [tables::axis_value $decks::slews $slew]]
        incr index
    }
    return $listed
}

# the load of a cell at a point's load position, in pF
proc tables::load {cell position} {
    return [tables::axis_value [decks::loads [cells::get $cell max_load]] $position]
}

# the ports of a cell from the first of netlists that holds it, else from its schematic
proc tables::ports {cell netlists} {
    variable root
    return [deck::ports $cell [file join $root cells $cell.spice] $netlists]
}

# Every arc and side state of the cells as an instance: {tag cell pin output sense side ports}
proc tables::instances {cells {netlists {}}} {
    set instances {}
    foreach cell $cells {
        set ports [tables::ports $cell $netlists]
        set inputs [cells::inputs $cell $ports]
        foreach arc [arcs::of $cell $inputs] {
            lassign $arc pin output sense sides
            foreach side $sides {
                set tag [string tolower ${cell}_$pin]
                if {[dict size $side]} {
                    append tag _[cells::state_name $side]
                }
                lappend instances [dict create tag $tag cell $cell pin $pin output $output sense $sense side $side \
                    ports $ports]
            }
        }
    }
    return $instances
}

# the cells with an input, which have arcs
proc tables::cells {} {
    set found {}
    foreach cell [cells::names] {
        if {[llength [cells::inputs $cell [tables::ports $cell {}]]]} {
            lappend found $cell
        }
    }
    return $found
}

# the output's edge when the input rises or falls
proc tables::output_edge {sense input_edge} {
    return [expr {($sense eq "positive") == ($input_edge eq "rise") ? "rise" : "fall"}]
}

# every name that the deck prints, in ps: <tag>_<point>_<output edge>_delay_ps and _transition_ps
proc tables::figures {instances {points ""}} {
    set names {}
    foreach point [tables::point_list $points] {
        set name [lindex $point 0]
        foreach input_edge {rise fall} {
            foreach instance $instances {
                set edge [tables::output_edge [dict get $instance sense] $input_edge]
                foreach figure {delay transition} {
                    lappend names [dict get $instance tag]_${name}_${edge}_${figure}_ps
                }
            }
        }
    }
    return $names
}

# the corner whose settling time is the longest, which every run takes
proc tables::slowest_corner {} {
    set slowest ""
    dict for {corner values} $zr::corners {
        set slowness [dict get $decks::slowness [dict get $values process]]
        if {$slowest eq "" || $slowness > $most} {
            set slowest $corner
            set most $slowness
        }
    }
    return $slowest
}

proc tables::instance_lines {instance} {
    set tag [dict get $instance tag]
    set nodes {}
    foreach port [dict get $instance ports] {
        if {$port in {VPWR VPB}} {
            lappend nodes vpwr
        } elseif {$port in {VGND VNB}} {
            lappend nodes vgnd
        } elseif {$port eq [dict get $instance pin]} {
            lappend nodes in
        } elseif {[dict exists [dict get $instance side] $port]} {
            lappend nodes [expr {[dict get $instance side $port] ? "vpwr" : "vgnd"}]
        } elseif {$port eq [dict get $instance output]} {
            lappend nodes y_$tag
        } else {
            error "[dict get $instance cell]: the port $port is neither a supply, an input nor the output"
        }
    }
    set side [expr {[dict size [dict get $instance side]] ? " with [decks::side_text [dict get $instance side]]" : ""}]
    return [list "* [dict get $instance cell] [dict get $instance pin] to [dict get $instance output]$side" \
        "x$tag [join $nodes] [dict get $instance cell]" \
        "c$tag y_$tag 0 1f" \
        "e$tag n_$tag 0 y_$tag 0 {1/vdd}"]
}

# the tags of the instances whose output follows the input in this sense
proc tables::tags {instances sense} {
    set tags {}
    foreach instance $instances {
        if {[dict get $instance sense] eq $sense} {
            lappend tags [dict get $instance tag]
        }
    }
    return $tags
}

# the body of a loop over the instances' tags: the delay and the transition of one output edge, printed in ps
proc tables::measure_lines {input_edge edge} {
    set stem "{\$tag}_{\$point}_$edge"
    set start [expr {$edge eq "rise" ? $decks::slew_low : $decks::slew_high}]
    set end [expr {$edge eq "rise" ? $decks::slew_high : $decks::slew_low}]
    set lines [list \
        "  meas tran ${stem}_delay trig v(ramp) val=$decks::delay_share $input_edge=1 targ v(n_{\$tag}) val=$decks::delay_share $edge=1" \
        "  meas tran ${stem}_transition trig v(n_{\$tag}) val=$start $edge=1 targ v(n_{\$tag}) val=$end $edge=1"]
    foreach figure {delay transition} {
        lappend lines "  let ps = 1e12 * ${stem}_$figure" "  echo \"${stem}_${figure}_ps = \$&ps\""
    }
    return $lines
}

# One transient from the operating point with the input at the other level: the input's edge, then the
# slowest corner's settling time for the heaviest load of the point.
proc tables::edge_lines {instances point input_edge} {
    lassign $point name kind slew_position load_position slew
    set slowest [tables::slowest_corner]
    set stop 0
    set lines {}
    foreach instance $instances {
        set cell [dict get $instance cell]
        set load [tables::load $cell $load_position]
        lassign [decks::timing $slew $load [cells::get $cell max_load] $slowest] ramp start end
        set stop [expr {max($stop, $end)}]
        lappend lines "alter c[dict get $instance tag] = [format %.6g [expr {$load * 1e-12}]]"
    }
    lassign [decks::timing $slew 0 1 $slowest] ramp start end step
    set from [expr {$input_edge eq "rise" ? 0 : 1}]
    set to [expr {1 - $from}]
    lappend lines "alter @vramp\[pwl\] = \[ 0 $from [decks::ns $start] $from [decks::ns [expr {$start + $ramp}]] $to \]" \
        [decks::tran $step $stop]

    lappend lines "set point = $name"
    foreach sense {negative positive} {
        set edge [tables::output_edge $sense $input_edge]
        if {[llength [tables::tags $instances $sense]]} {
            lappend lines "foreach tag \$$sense" {*}[tables::measure_lines $input_edge $edge] "end"
        }
    }
    lappend lines "destroy all"
    return $lines
}

proc tables::header {cells points} {
    variable share
    variable least_ps
    set lines [list "* tables: generated by benches/tables.tcl from char/cells.tcl, char/decks.tcl and cells/*.spice" ""]
    lappend lines {*}[deck::comment "Each arc of [join $cells {, }] in each side state in which its pin switches\
        the output is placed once, on the common input node in and a load capacitor of its own. Every edge of every\
        point is a transient of its own, from the operating point with the input at its other level, so that every\
        inner node has settled as it does on a path whose input has been still. The input is one straight ramp of\
        the point's slew (20% to 80% over 0.6 of the ramp), and each output is scaled by 1/vdd into n_<tag>, so that\
        the thresholds are shares of the supply at every corner. Every run lasts as long as the characteriser lets\
        the output settle at [tables::slowest_corner]."]
    lappend lines "*"
    lappend lines {*}[deck::comment "A figure <tag>_<point>_<edge>_delay_ps is the delay from the input's 50% to the\
        output's on the output's edge, and <tag>_<point>_<edge>_transition_ps the output's 20% to 80% transition.\
        benches/tables_post.tcl sets each beside OpenSTA's reading of the cell's Liberty at the same slew and load and\
        prints each cell's greatest share of the allowance, max($share * |ngspice|, $least_ps ps), over the points of\
        each kind."]
    lappend lines "*" "* points (slew in ns; load as a position on each cell's load axis)"
    foreach point $points {
        lassign $point name kind slew_position load_position slew
        lappend lines "* $name: $kind, slew $slew (position $slew_position), load position $load_position"
    }
    return $lines
}

proc tables::deck {cells {netlists {}} {points ""}} {
    set instances [tables::instances $cells $netlists]
    set listed [tables::point_list $points]
    set lines [tables::header $cells $listed]
    lappend lines "" "* supplies, and the input ramp from 0 to 1 that ein scales to the supply" \
        "vpwr vpwr 0 {vdd}" "vgnd vgnd 0 0" "vramp ramp 0 pwl(0 0 1n 1)" "ein in 0 ramp 0 {vdd}"
    foreach instance $instances {
        lappend lines "" {*}[tables::instance_lines $instance]
    }
    lappend lines "" ".control" "* the instances whose output falls as the input rises, and those whose output rises with it"
    foreach sense {negative positive} {
        lappend lines "set $sense = ( [tables::tags $instances $sense] )"
    }
    foreach point $listed {
        foreach input_edge {rise fall} {
            lappend lines "" "* [lindex $point 0], input $input_edge"
            lappend lines {*}[tables::edge_lines $instances $point $input_edge]
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# command line

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {deck::main benches/tables.tcl $tables::deck_path {tables::deck [tables::cells]} $argv} status]} {
        puts stderr "tables: $status"
        exit 2
    }
    exit $status
}
