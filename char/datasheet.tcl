#!/usr/bin/env tclsh
# datasheets: one page a cell from its Liberty at every corner and the leakage bench's run logs

set here [file dirname [file normalize [info script]]]
source [file join $here .. tech zr_template.tcl]
source [file join $here liberty_read.tcl]
source [file join $here cells.tcl]
source [file join $here decks.tcl]

namespace eval datasheet {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable out build/datasheets
    variable lib build/lib

    # peers' areas, by Liberty path
    variable peer_libraries [dict create]
}

# the kit's sky130_fd_sc_hd Liberty of a corner
proc datasheet::kit_lib {corner} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the sky130_fd_sc_hd Liberty can't be found"
    }
    return [file join $env(PDK_ROOT) $zr::kit libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
}

# a path as the page names it, with the kit's folder as $PDK_ROOT
proc datasheet::shown {path} {
    global env
    if {[info exists env(PDK_ROOT)] && [string first "$env(PDK_ROOT)/" $path] == 0} {
        return "\$PDK_ROOT/[string range $path [string length $env(PDK_ROOT)/] end]"
    }
    return $path
}

proc datasheet::check_corner {corner} {
    if {![dict exists $zr::corners $corner]} {
        error "$corner is no corner of the template (its corners: [join [dict keys $zr::corners] {, }])"
    }
}

# The figures of a run log: {values reasons twice}. values maps a name printed as "name = value" to its text,
# reasons maps a name printed as "name not printed: reason" to the reason, and twice lists names printed more
# than once.
proc datasheet::read_log {path label} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values [dict create]
    set reasons [dict create]
    set twice {}
    set errors {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s*(.*)$} $line -> name value]} {
            set target values
            set value [string trim $value]
        } elseif {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*) not printed: (.*)$} $line -> name value]} {
            set target reasons
            set value [string trim $value]
        } else {
            if {[regexp {^\s*Error\M} $line]} {
                lappend errors [string trim $line]
            }
            continue
        }
        if {[dict exists $values $name] || [dict exists $reasons $name]} {
            lappend twice $name
        }
        dict set $target $name $value
    }
    if {[llength $errors]} {
        error "$label: $path holds an ngspice error ([lindex $errors 0]), so its figures are not taken"
    }
    return [list $values $reasons $twice]
}

# One figure of a log as a number. When optional names a variable, a figure that the bench says it did not
# print gives {}, and its reason goes into that variable.
proc datasheet::figure {log path label name {optional ""}} {
    lassign $log values reasons twice
    if {$name in $twice} {
        error "$label: $name is printed more than once in $path"
    }
    if {![dict exists $values $name]} {
        if {$optional ne "" && [dict exists $reasons $name]} {
            upvar 1 $optional reason
            set reason [dict get $reasons $name]
            return {}
        }
        error "$label: $path has no figure $name"
    }
    set value [dict get $values $name]
    if {![liberty_read::is_number $value]} {
        error "$label: $name is '$value' in $path, which is not a number"
    }
    return $value
}

# What the page takes from one cell's Liberty at one corner: a dict of area, inputs, outputs (pin to
# function), pins (pin to {direction capacitance}), arcs ({pin output} to a dict of sense, delays and slews in
# ns), point ({slew load}) and thresholds.
proc datasheet::read_liberty {cell corner path} {
    if {![file readable $path]} {
        error "$cell at $corner: its Liberty $path is not there (tclsh char/char.tcl writes it)"
    }
    set library [liberty_read::read $path]
    liberty_read::check_nldm $library $path
    set conditions [liberty_read::simple $library default_operating_conditions]
    if {$conditions ne $corner} {
        error "$path: its operating conditions are $conditions, not $corner"
    }
    set thresholds [dict create]
    foreach name {input_threshold_pct_rise output_threshold_pct_rise slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise} {
        dict set thresholds $name [liberty_read::number $library $name]
    }

    set group [liberty_read::only_cell $library $cell $path]
    set inputs {}
    set outputs [dict create]
    set pins [dict create]
    set arcs [dict create]
    set points {}
    foreach pin [liberty_read::groups $group pin] {
        set name [lindex [dict get $pin names] 0]
        set direction [liberty_read::simple $pin direction]
        set capacitance ""
        if {[liberty_read::count $pin simple capacitance]} {
            set capacitance [liberty_read::number $pin capacitance]
        }
        dict set pins $name [list $direction $capacitance]
        if {$direction eq "input"} {
            if {$capacitance eq ""} {
                error "[liberty_read::where $pin]: the input $name of $cell has no capacitance"
            }
            lappend inputs $name
        } elseif {$direction eq "output"} {
            dict set outputs $name [liberty_read::simple $pin function]
        } else {
            error "[liberty_read::where $pin]: $cell pin $name is $direction, and the datasheet knows input and output only"
        }
        foreach timing [liberty_read::groups $pin timing] {
            set related [liberty_read::simple $timing related_pin]
            set key [list $related $name]
            if {[dict exists $arcs $key]} {
                error "[liberty_read::where $timing]: $cell has a second arc from $related to $name"
            }
            set figures [dict create sense [liberty_read::simple $timing timing_sense]]
            foreach table {cell_rise cell_fall rise_transition fall_transition} {
                lassign [liberty_read::point [liberty_read::group $timing $table] {*}$decks::typical] value slew load
                dict set figures $table $value
                lappend points [list $slew $load]
            }
            dict set arcs $key $figures
        }
    }
    set points [lsort -unique $points]
    if {[llength $points] > 1} {
        error "$path: the tables of $cell stand for [llength $points] slews and loads at the typical point, and the page states one"
    }
    return [dict create area [liberty_read::number $group area] inputs $inputs outputs $outputs pins $pins \
        arcs $arcs point [lindex $points 0] thresholds $thresholds]
}

# the peer's area from the kit's Liberty, which is read once a run
proc datasheet::peer_area {peer path} {
    variable peer_libraries
    if {![dict exists $peer_libraries $path]} {
        if {![file readable $path]} {
            error "the kit's Liberty $path is not there, so the area of $peer is unknown"
        }
        dict set peer_libraries $path [liberty_read::read $path]
    }
    set group [liberty_read::group [dict get $peer_libraries $path] cell $peer]
    return [liberty_read::number $group area]
}

# A state's leakage figures from one corner's log: {ours peer ratio reason}, with ratio {} and the bench's
# reason where it printed none.
proc datasheet::state_leakage {log path label cell state} {
    set stem [expr {$state eq "" ? $cell : "${cell}_$state"}]
    set peer [expr {$state eq "" ? "${cell}_peer" : "${cell}_peer_$state"}]
    set reason ""
    set ratio [datasheet::figure $log $path $label ${stem}_ratio reason]
    return [list [datasheet::figure $log $path $label ${stem}_fa] [datasheet::figure $log $path $label ${peer}_fa] $ratio $reason]
}

# Every figure of one cell's page. corners: the corners in page order; lib: the folder of <corner>/<cell>.lib;
# logs: the folder of <corner>/run.log; peer_lib: the kit's Liberty that holds the peer's area.
proc datasheet::figures {cell corners lib logs peer_lib} {
    set peer [cells::get $cell peer]
    set by_corner [dict create]
    set libraries {}
    foreach corner $corners {
        datasheet::check_corner $corner
        set path [file join $lib $corner $cell.lib]
        lappend libraries $path
        dict set by_corner $corner [datasheet::read_liberty $cell $corner $path]
    }

    # the views must agree on what does not change with the corner
    set first [dict get $by_corner [lindex $corners 0]]
    foreach corner [lrange $corners 1 end] {
        set other [dict get $by_corner $corner]
        foreach key {area inputs outputs point thresholds} {
            if {[dict get $other $key] ne [dict get $first $key]} {
                error "$cell: its $key at $corner ([dict get $other $key]) is not its $key at [lindex $corners 0] ([dict get $first $key])"
            }
        }
        if {[lsort [dict keys [dict get $other arcs]]] ne [lsort [dict keys [dict get $first arcs]]]} {
            error "$cell: its arcs at $corner are not its arcs at [lindex $corners 0]"
        }
    }
    set inputs [dict get $first inputs]
    set states [lmap state [cells::states $inputs] {cells::state_name $state}]

    set leakage [dict create]
    set margins [dict create]
    foreach corner $corners {
        set label "$cell at $corner"
        set path [file join $logs $corner run.log]
        if {![file readable $path]} {
            error "$label: the leakage bench's log $path is not there (signoff sim signoff/zr.toml leakage writes it)"
        }
        set log [datasheet::read_log $path $label]
        foreach state $states {
            dict set leakage $corner $state [datasheet::state_leakage $log $path $label $cell $state]
        }
        set index [datasheet::figure $log $path $label ${cell}_margin_state]
        if {![string is integer -strict $index] || $index < 0 || $index >= [llength $states]} {
            error "$label: ${cell}_margin_state is $index in $path, which is no state's index"
        }
        dict set margins $corner [list [datasheet::figure $log $path $label ${cell}_margin_fa] [lindex $states $index]]
    }

    return [dict create cell $cell peer $peer corners $corners libraries $libraries logs $logs peer_lib $peer_lib \
        area [dict get $first area] peer_area [datasheet::peer_area $peer $peer_lib] inputs $inputs \
        outputs [dict get $first outputs] point [dict get $first point] thresholds [dict get $first thresholds] \
        by_corner $by_corner states $states leakage $leakage margins $margins]
}

proc datasheet::row {cells} {
    return "| [join $cells { | }] |"
}

proc datasheet::rule {count} {
    return "|[string repeat ---| $count]"
}

proc datasheet::ps {ns} {
    return [format %.1f [expr {$ns * 1000.0}]]
}

proc datasheet::fa {value} {
    return [format %.4g $value]
}

# the page of one cell
proc datasheet::page {figures} {
    set cell [dict get $figures cell]
    set peer [dict get $figures peer]
    set corners [dict get $figures corners]
    set inputs [dict get $figures inputs]
    set outputs [dict get $figures outputs]
    set typical [lindex $corners 0]

    set sources "[join [dict get $figures libraries] {, }], the area of $peer in [datasheet::shown [dict get $figures peer_lib]] and the leakage bench's run in [dict get $figures logs] (its <corner>/run.log)"
    set lines [list "<!-- generated by char/datasheet.tcl from $sources -->" "# $cell" ""]

    # function
    set terms [lmap {output function} $outputs {string cat $output " = " [liberty_read::function_text $function]}]
    if {[llength $inputs]} {
        lappend lines "$cell drives [join $terms { and }]. Its nearest sky130_fd_sc_hd cell is $peer, and every comparison on this page is made with it." ""
        lappend lines [datasheet::row [concat $inputs [dict keys $outputs]]] [datasheet::rule [expr {[llength $inputs] + [dict size $outputs]}]]
        foreach state [cells::states $inputs] {
            set values [dict values $state]
            dict for {output function} $outputs {
                lappend values [cells::evaluate $function $state]
            }
            lappend lines [datasheet::row $values]
        }
    } else {
        set held [lmap {output function} $outputs {string cat $output " at " $function}]
        lappend lines "$cell has no input and holds [join $held { and }]. Its nearest sky130_fd_sc_hd cell is $peer, and every comparison on this page is made with it."
    }

    # pins
    lappend lines "" "## Pins" "" "Capacitances are taken from each corner's Liberty."  ""
    lappend lines [datasheet::row [concat Pin Direction [lmap corner $corners {string cat "C at $corner (fF)"}]]] [datasheet::rule [expr {2 + [llength $corners]}]]
    dict for {pin item} [dict get $figures by_corner $typical pins] {
        set row [list $pin [lindex $item 0]]
        foreach corner $corners {
            set capacitance [lindex [dict get $figures by_corner $corner pins $pin] 1]
            if {$capacitance eq ""} {
                lappend row ""
            } else {
                lappend row [format %.3f [expr {$capacitance * 1000.0}]]
            }
        }
        lappend lines [datasheet::row $row]
    }
    foreach output [dict keys $outputs] {
        if {[lindex [dict get $figures by_corner $typical pins $output] 1] eq ""} {
            lappend lines "" "The Liberty gives no capacitance for $output."
        }
    }

    # area
    set area [dict get $figures area]
    set peer_area [dict get $figures peer_area]
    lappend lines "" "## Area" "" [datasheet::row [list "$cell (um2)" "$peer (um2)" "Ratio"]] [datasheet::rule 3] \
        [datasheet::row [list [format %.4f $area] [format %.4f $peer_area] [format %.3f [expr {double($area) / $peer_area}]]]]

    # leakage
    lappend lines "" "## Leakage" ""
    set where [expr {[llength $inputs] ? " in each input state" : ""}]
    lappend lines "Leakage is the current that the supplies VPWR and VPB deliver$where, as the leakage bench measures it for $cell and for $peer extracted the same way. The ratio is ours over the peer's."
    lappend lines ""
    lappend lines [datasheet::row [concat Corner $inputs [list "$cell (fA)" "$peer (fA)" Ratio]]] [datasheet::rule [expr {4 + [llength $inputs]}]]
    set reasons {}
    foreach corner $corners {
        foreach state [dict get $figures states] {
            lassign [dict get $figures leakage $corner $state] ours theirs ratio reason
            if {$ratio eq ""} {
                set ratio_text "not printed"
                lappend reasons $reason
            } else {
                set ratio_text [format %.3g $ratio]
            }
            lappend lines [datasheet::row [concat $corner [split $state ""] [list [datasheet::fa $ours] [datasheet::fa $theirs] $ratio_text]]]
        }
    }
    foreach reason [lsort -unique $reasons] {
        lappend lines "" "Where a ratio is not printed, the bench gives this reason ($reason)."
    }
    lappend lines "" "The margin is the peer's current less ours, in the state where it is least."
    set heads [list Corner "Margin (fA)"]
    if {[llength $inputs]} {
        lappend heads "In state ([join $inputs { }])"
    }
    lappend lines "" [datasheet::row $heads] [datasheet::rule [llength $heads]]
    foreach corner $corners {
        lassign [dict get $figures margins $corner] margin state
        set row [list $corner [datasheet::fa $margin]]
        if {[llength $inputs]} {
            lappend row [join [split $state ""] " "]
        }
        lappend lines [datasheet::row $row]
    }

    # timing
    set arcs [dict get $figures by_corner $typical arcs]
    if {[dict size $arcs]} {
        lassign [dict get $figures point] slew load
        lassign $decks::typical i j
        set thresholds [dict get $figures thresholds]
        lappend lines "" "## Timing" ""
        lappend lines "Every arc is given at the typical point of the tables, index ($i, $j) counted from 0, which stands for an input slew of $slew ns and a load of $load pF.\
            A delay runs from the input's [dict get $thresholds input_threshold_pct_rise]% to the output's [dict get $thresholds output_threshold_pct_rise]%,\
            and a transition from [dict get $thresholds slew_lower_threshold_pct_rise]% to [dict get $thresholds slew_upper_threshold_pct_rise]% of the supply." ""
        lappend lines [datasheet::row {Arc Sense Corner "Rise delay (ps)" "Fall delay (ps)" "Rise transition (ps)" "Fall transition (ps)"}] [datasheet::rule 7]
        foreach key [dict keys $arcs] {
            lassign $key pin output
            foreach corner $corners {
                set arc [dict get $figures by_corner $corner arcs $key]
                lappend lines [datasheet::row [list "$pin to $output" [string map {_ " "} [dict get $arc sense]] $corner \
                    [datasheet::ps [dict get $arc cell_rise]] [datasheet::ps [dict get $arc cell_fall]] \
                    [datasheet::ps [dict get $arc rise_transition]] [datasheet::ps [dict get $arc fall_transition]]]]
            }
        }
    }
    return [join $lines \n]\n
}

# Writes out/<cell>.md for each cell. Returns the paths written.
proc datasheet::write {cells corners lib logs peer_lib out} {
    file mkdir $out
    set written {}
    foreach cell $cells {
        set text [datasheet::page [datasheet::figures $cell $corners $lib $logs $peer_lib]]
        set path [file join $out $cell.md]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
        lappend written $path
    }
    return $written
}

proc datasheet::usage {} {
    return "usage: tclsh char/datasheet.tcl ?-lib FOLDER? ?-peer-lib PATH? ?-out FOLDER? ?-corner NAME ...? LOG_FOLDER ?CELL ...?"
}

# the template's corners with the typical (tt) one first
proc datasheet::corners {} {
    set corners {}
    dict for {corner values} $zr::corners {
        if {[dict get $values process] eq "tt"} {
            set corners [linsert $corners 0 $corner]
        } else {
            lappend corners $corner
        }
    }
    return $corners
}

proc datasheet::main {arguments} {
    variable root
    variable out
    variable lib
    cd $root
    set corners {}
    set peer_lib ""
    set words {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -lib { set arguments [lassign $arguments lib] }
            -out { set arguments [lassign $arguments out] }
            -peer-lib { set arguments [lassign $arguments peer_lib] }
            -corner {
                set arguments [lassign $arguments corner]
                datasheet::check_corner $corner
                lappend corners $corner
            }
            default {
                if {[string match -* $word]} {
                    error [datasheet::usage]
                }
                lappend words $word
            }
        }
    }
    set cells [lassign $words logs]
    if {$logs eq "" || $lib eq "" || $out eq ""} {
        error [datasheet::usage]
    }
    if {![file isdirectory $logs]} {
        error "the log folder $logs is not there (signoff sim signoff/zr.toml leakage writes build/signoff/zr.sim.leakage/spec/leakage)"
    }
    foreach cell $cells {
        cells::get $cell outputs
    }
    if {![llength $cells]} {
        set cells [cells::names]
    }
    if {![llength $corners]} {
        set corners [datasheet::corners]
    }
    if {$peer_lib eq ""} {
        set peer_lib [datasheet::kit_lib [lindex $corners 0]]
    }
    foreach path [datasheet::write $cells $corners $lib $logs $peer_lib $out] {
        puts "wrote $path"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
    exit 0
}
