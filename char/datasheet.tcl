#!/usr/bin/env tclsh
# datasheets: one page a cell from its Liberty at every corner and the leakage bench's run logs

set here [file dirname [file normalize [info script]]]
source [file join $here .. tech zr_template.tcl]
source [file join $here liberty_read.tcl]
source [file join $here cells.tcl]
source [file join $here decks.tcl]
source [file join $here .. benches deck.tcl]

namespace eval datasheet {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable out build/datasheets
    variable lib build/lib

    # the folder of the kit's Liberty files, "" for the kit's own
    variable kit ""

    # the kit's Liberty files read this run, by path
    variable kit_libraries [dict create]

    # the peer's tables
    variable tables {cell_rise cell_fall rise_transition fall_transition}
}

# the folder of the kit's sky130_fd_sc_hd Liberty files
proc datasheet::kit_folder {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the sky130_fd_sc_hd Liberty can't be found"
    }
    return [file join $env(PDK_ROOT) $zr::kit libs.ref sky130_fd_sc_hd lib]
}

# the kit's sky130_fd_sc_hd Liberty of a corner, in folder or in the kit's own
proc datasheet::kit_lib {corner {folder ""}} {
    if {$folder eq ""} {
        set folder [datasheet::kit_folder]
    }
    return [file join $folder sky130_fd_sc_hd__$corner.lib]
}

# A kit's Liberty, which is read once a run, because the kit's whole library takes seconds. what names the
# figure that needs it.
proc datasheet::kit_library {path what} {
    variable kit_libraries
    if {![dict exists $kit_libraries $path]} {
        if {![file readable $path]} {
            error "the kit's Liberty $path is not there, so $what is unknown"
        }
        dict set kit_libraries $path [liberty_read::read $path]
    }
    return [dict get $kit_libraries $path]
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
                set values [liberty_read::group $timing $table]
                lassign [liberty_read::table $values] slews loads
                set typical [decks::typical $slews $loads]
                lassign [liberty_read::point $values {*}$typical] value slew load
                dict set figures $table $value
                lappend points [list $slew $load $typical]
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

# the peer's area from the kit's Liberty
proc datasheet::peer_area {peer path} {
    set library [datasheet::kit_library $path "the area of $peer"]
    return [liberty_read::number [liberty_read::group $library cell $peer] area]
}

# Checks that a kit's Liberty is of the corner, in ns and pF, with our thresholds of delay and transition.
proc datasheet::check_kit {library path corner thresholds} {
    liberty_read::check_units $library $path
    set conditions [liberty_read::simple $library default_operating_conditions]
    if {$conditions ne $corner} {
        error "$path: its operating conditions are $conditions, not $corner"
    }
    dict for {name ours} $thresholds {
        set theirs [liberty_read::number $library $name]
        if {$theirs != $ours} {
            error "$path: $name is $theirs, and ours is $ours, so the peer's figures would not compare with ours"
        }
    }
}

# a table of the kit as {slews loads rows}, once its template is known to index the input slew and the load
proc datasheet::kit_table {library group} {
    set name [lindex [dict get $group names] 0]
    set template [liberty_read::group $library lu_table_template $name]
    set first [liberty_read::simple $template variable_1]
    set second [liberty_read::simple $template variable_2]
    if {$first ne "input_net_transition" || $second ne "total_output_net_capacitance"} {
        error "[liberty_read::where $template]: the template $name indexes $first and $second, not input_net_transition and total_output_net_capacitance"
    }
    return [liberty_read::table $group]
}

# Where x lies among the points of an index, as {k t}: the share t of the way from point k to point k + 1. A
# point outside the index fails with the error code {DATASHEET OUTSIDE}, and the page then says why the
# figure is missing, because the kit's tables are not extrapolated.
proc datasheet::bracket {points x what unit where} {
    set count [llength $points]
    if {$count < 2} {
        error "$where: its index of ${what}s has $count point, and two are needed to interpolate"
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        if {[lindex $points $k+1] <= [lindex $points $k]} {
            error "$where: its index of ${what}s ([join $points {, }]) does not rise"
        }
    }
    set first [lindex $points 0]
    set last [lindex $points end]
    if {$x < $first || $x > $last} {
        return -code error -errorcode {DATASHEET OUTSIDE} \
            "$where: the $what $x $unit lies outside the table's ${what}s from $first to $last $unit, and the kit's tables are not extrapolated"
    }
    for {set k 0} {$k < $count - 2 && $x > [lindex $points $k+1]} {incr k} {}
    set low [lindex $points $k]
    return [list $k [expr {($x - $low) / double([lindex $points $k+1] - $low)}]]
}

# A table's value at a slew and load, bilinear between the four table points around them. At a table point
# it is that point's value exactly.
proc datasheet::interpolate {table slew load where} {
    lassign $table slews loads rows
    lassign [datasheet::bracket $slews $slew "input slew" ns $where] i t
    lassign [datasheet::bracket $loads $load load pF $where] j u
    set next_i [expr {$i + 1}]
    set next_j [expr {$j + 1}]
    return [expr {(1.0 - $t) * (1.0 - $u) * [lindex $rows $i $j] + (1.0 - $t) * $u * [lindex $rows $i $next_j] \
        + $t * (1.0 - $u) * [lindex $rows $next_i $j] + $t * $u * [lindex $rows $next_i $next_j]}]
}

# The peer's arcs at one corner, from the kit's Liberty at our slew and load: {pin output} to a dict of
# tables (each table's value in ns, the greatest over the peer's timing groups of the arc, or {} outside the
# kit's table), reason (why a value is {}, or "") and conditions (each timing group's when, "" for none).
proc datasheet::peer_arcs {peer corner path keys slew load thresholds} {
    variable tables
    set library [datasheet::kit_library $path "the timing of $peer at $corner"]
    datasheet::check_kit $library $path $corner $thresholds
    set cell [liberty_read::group $library cell $peer]
    set shown [datasheet::shown $path]
    set arcs [dict create]
    foreach key $keys {
        lassign $key pin output
        set timings {}
        foreach timing [liberty_read::groups [liberty_read::group $cell pin $output] timing] {
            if {[liberty_read::simple $timing related_pin] eq $pin} {
                lappend timings $timing
            }
        }
        if {![llength $timings]} {
            error "$path: $peer has no arc from $pin to $output, so it can't be set beside ours"
        }
        set conditions [lmap timing $timings {
            expr {[liberty_read::count $timing simple when] ? [liberty_read::simple $timing when] : ""}
        }]

        set values [dict create]
        set reason ""
        foreach table $tables {
            set greatest ""
            foreach timing $timings {
                set group [liberty_read::group $timing $table]
                set where "$shown:[dict get $group line]: $table of $peer from $pin to $output"
                if {[catch {datasheet::interpolate [datasheet::kit_table $library $group] $slew $load $where} value options]} {
                    if {[dict get $options -errorcode] ne {DATASHEET OUTSIDE}} {
                        return -options $options $value
                    }
                    if {$reason eq ""} {
                        set reason $value
                    }
                    set greatest {}
                    break
                }
                if {$greatest eq "" || $value > $greatest} {
                    set greatest $value
                }
            }
            dict set values $table $greatest
        }
        dict set arcs $key [dict create tables $values reason $reason conditions $conditions]
    }
    return $arcs
}

# A state's leakage figures from one corner's log: {ours peer ratio reason}, with ratio {} and the bench's
# reason where it printed none.
proc datasheet::state_leakage {log path label cell state} {
    set stem [expr {$state eq "" ? $cell : "${cell}_$state"}]
    set peer [expr {$state eq "" ? "${cell}_peer" : "${cell}_peer_$state"}]
    set reason ""
    set ratio [deck::figure $log $path $label ${stem}_ratio reason]
    return [list [deck::figure $log $path $label ${stem}_fa] [deck::figure $log $path $label ${peer}_fa] $ratio $reason]
}

# Every figure of one cell's page. corners: the corners in page order; lib: the folder of <corner>/<cell>.lib;
# logs: the folder of <corner>/run.log; kit: the folder of the kit's Liberty files, "" for the kit's own. The
# peer's area is taken from the first corner's.
proc datasheet::figures {cell corners lib logs kit} {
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
        set log [deck::read_log $path $label]
        foreach state $states {
            dict set leakage $corner $state [datasheet::state_leakage $log $path $label $cell $state]
        }
        set index [deck::figure $log $path $label ${cell}_margin_state]
        if {![string is integer -strict $index] || $index < 0 || $index >= [llength $states]} {
            error "$label: ${cell}_margin_state is $index in $path, which is no state's index"
        }
        dict set margins $corner [list [deck::figure $log $path $label ${cell}_margin_fa] [lindex $states $index]]
    }

    # the peer's arcs, where the cell has any
    set keys [dict keys [dict get $first arcs]]
    set kit_libraries {}
    set peer_arcs [dict create]
    if {[llength $keys]} {
        lassign [dict get $first point] slew load
        foreach corner $corners {
            set path [datasheet::kit_lib $corner $kit]
            lappend kit_libraries $path
            dict set peer_arcs $corner [datasheet::peer_arcs $peer $corner $path $keys $slew $load [dict get $first thresholds]]
        }
    }
    set area_lib [datasheet::kit_lib [lindex $corners 0] $kit]
    set peer_area [datasheet::peer_area $peer $area_lib]
    if {![llength $kit_libraries]} {
        lappend kit_libraries $area_lib
    }

    return [dict create cell $cell peer $peer corners $corners libraries $libraries logs $logs kit $kit \
        kit_libraries $kit_libraries area [dict get $first area] peer_area $peer_area \
        inputs $inputs outputs [dict get $first outputs] point [dict get $first point] \
        thresholds [dict get $first thresholds] by_corner $by_corner states $states leakage $leakage \
        margins $margins peer_arcs $peer_arcs]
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
    variable tables
    set cell [dict get $figures cell]
    set peer [dict get $figures peer]
    set corners [dict get $figures corners]
    set inputs [dict get $figures inputs]
    set outputs [dict get $figures outputs]
    set typical [lindex $corners 0]

    set kit_libraries [lmap path [dict get $figures kit_libraries] {datasheet::shown $path}]
    set taken [expr {[dict size [dict get $figures peer_arcs]] ? "area and timing" : "area"}]
    set sources "[join [dict get $figures libraries] {, }], the $taken of $peer in [join $kit_libraries {, }] and the leakage bench's run in [dict get $figures logs] (its <corner>/run.log)"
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
        lassign [dict get $figures point] slew load typical
        lassign $typical i j
        set thresholds [dict get $figures thresholds]
        lappend lines "" "## Timing" ""
        lappend lines "Every arc is given at the typical point of the tables, index ($i, $j) counted from 0, which stands for an input slew of $slew ns and a load of $load pF.\
            A delay runs from the input's [dict get $thresholds input_threshold_pct_rise]% to the output's [dict get $thresholds output_threshold_pct_rise]%,\
            and a transition from [dict get $thresholds slew_lower_threshold_pct_rise]% to [dict get $thresholds slew_upper_threshold_pct_rise]% of the supply." ""
        set figure_heads {"Rise delay (ps)" "Fall delay (ps)" "Rise transition (ps)" "Fall transition (ps)"}

        # ours
        lappend lines "### $cell" "" [datasheet::row [concat Arc Sense Corner $figure_heads]] [datasheet::rule 7]
        foreach key [dict keys $arcs] {
            lassign $key pin output
            foreach corner $corners {
                set arc [dict get $figures by_corner $corner arcs $key]
                lappend lines [datasheet::row [list "$pin to $output" [string map {_ " "} [dict get $arc sense]] $corner \
                    [datasheet::ps [dict get $arc cell_rise]] [datasheet::ps [dict get $arc cell_fall]] \
                    [datasheet::ps [dict get $arc rise_transition]] [datasheet::ps [dict get $arc fall_transition]]]]
            }
        }

        # the peer's
        set pattern [datasheet::shown [datasheet::kit_lib <corner> [dict get $figures kit]]]
        lappend lines "" "### $peer" ""
        lappend lines "The peer's figures are the kit's own characterisation in $pattern, interpolated bilinearly between its table points\
            to the same input slew and load, while ours come from simulating our extracted netlists, so the two differ in method." ""
        lappend lines [datasheet::row [concat Arc Corner $figure_heads]] [datasheet::rule 6]
        set reasons {}
        set groupings [dict create]
        foreach key [dict keys $arcs] {
            lassign $key pin output
            foreach corner $corners {
                set arc [dict get $figures peer_arcs $corner $key]
                set row [list "$pin to $output" $corner]
                foreach table $tables {
                    set value [dict get $arc tables $table]
                    lappend row [expr {$value eq "" ? "outside" : [datasheet::ps $value]}]
                }
                lappend lines [datasheet::row $row]
                if {[dict get $arc reason] ne ""} {
                    lappend reasons [dict get $arc reason]
                }
                set conditions [dict get $arc conditions]
                if {[llength $conditions] > 1 || [lindex $conditions 0] ne ""} {
                    dict lappend groupings [list $pin $output [lsort $conditions]] $corner
                }
            }
        }
        dict for {grouping at} $groupings {
            lassign $grouping pin output conditions
            set count [llength $conditions]
            set kinds [lmap condition $conditions {expr {$condition eq "" ? "unconditional" : "when $condition"}}]
            set where [expr {[llength $at] == [llength $corners] ? "at every corner" : "at [datasheet::series $at]"}]
            lappend lines "" "The kit gives the peer's arc from $pin to $output in $count timing group[expr {$count > 1 ? "s" : ""}]\
                ([datasheet::series $kinds]) $where, and each of its figures above is the greatest over them."
        }
        foreach reason [lsort -unique $reasons] {
            lappend lines "" "Where a figure of the peer reads outside, it is missing for this reason ($reason)."
        }
    }
    return [join $lines \n]\n
}

# a list in words: a, b and c
proc datasheet::series {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# Writes out/<cell>.md for each cell. Returns the paths written.
proc datasheet::write {cells corners lib logs kit out} {
    file mkdir $out
    set written {}
    foreach cell $cells {
        set figures [datasheet::figures $cell $corners $lib $logs $kit]
        dict for {corner arcs} [dict get $figures peer_arcs] {
            dict for {key arc} $arcs {
                if {[dict get $arc reason] ne ""} {
                    puts stderr "datasheet: $cell: a figure of its peer at $corner is missing, and its page says why ([dict get $arc reason])"
                }
            }
        }
        set text [datasheet::page $figures]
        set path [file join $out $cell.md]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
        lappend written $path
    }
    return $written
}

proc datasheet::usage {} {
    return "usage: tclsh char/datasheet.tcl ?-lib FOLDER? ?-kit FOLDER? ?-out FOLDER? ?-corner NAME ...? LOG_FOLDER ?CELL ...?"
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
    variable kit
    cd $root
    set corners {}
    set words {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -lib { set arguments [lassign $arguments lib] }
            -out { set arguments [lassign $arguments out] }
            -kit { set arguments [lassign $arguments kit] }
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
    foreach path [datasheet::write $cells $corners $lib $logs $kit $out] {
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
