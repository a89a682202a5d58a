#!/usr/bin/env tclsh
# characteriser: NLDM Liberty of every cell with a function at every corner, from its extracted netlist

set here [file dirname [file normalize [info script]]]
source [file join $here ngspice.tcl]
source [file join $here cells.tcl]
source [file join $here arcs.tcl]
source [file join $here decks.tcl]
source [file join $here liberty.tcl]

namespace eval char {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable runs build/char
    variable out build/lib
    variable extracted build/extracted
    variable lef build/lef
}

proc char::netlist {cell} {
    variable extracted
    return [file join $extracted $cell.spice]
}

# the cell's width and height from its LEF's SIZE, in um
proc char::size {cell} {
    variable lef
    set path [file join $lef $cell.lef]
    if {![file readable $path]} {
        error "$cell: $path is not there, so its area is unknown"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found [regexp -all -inline {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text]
    if {[llength $found] != 3} {
        error "$cell: $path holds no single SIZE line"
    }
    return [lrange $found 1 2]
}

# What a cell's characterisation at one corner needs: {ports inputs arcs}. The netlist must be there.
proc char::cell_plan {cell corner} {
    decks::corner $corner
    set netlist [char::netlist $cell]
    if {![file readable $netlist]} {
        error "$cell at $corner: $netlist is not there (signoff extract signoff/zr.toml $cell writes it)"
    }
    set ports [cells::ports $netlist $cell]
    set inputs [cells::inputs $cell $ports]
    return [list $ports $inputs [arcs::of $cell $inputs]]
}

# The runs of one cell at one corner: the static deck, then one arc deck a pin and side state. Each run is
# {folder deck expected} with its key {static} or {arc pin output sense side}.
proc char::runs {cell corner} {
    variable runs
    lassign [char::cell_plan $cell $corner] ports inputs arcs
    set netlist [char::netlist $cell]
    set folder [file join $runs $corner $cell]
    lassign [decks::static $cell $corner $netlist $ports $inputs] deck expected
    set planned [list [list [list static] [list [file join $folder static] $deck $expected]]]
    foreach arc $arcs {
        lassign $arc pin output sense sides
        foreach side $sides {
            set name "${pin}_${output}"
            if {[dict size $side]} {
                append name _[cells::state_name $side]
            }
            lassign [decks::arc $cell $corner $netlist $ports $pin $side $output $sense [cells::get $cell max_load]] deck expected
            lappend planned [list [list arc $pin $output $sense $side] [list [file join $folder $name] $deck $expected]]
        }
    }
    return $planned
}

# leakage power in W of each state, from the static deck's currents
proc char::leakage {values inputs vdd} {
    set powers {}
    set index 0
    foreach state [cells::states $inputs] {
        set current [expr {-([dict get $values s${index}_ivpwr] + [dict get $values s${index}_ivpb])}]
        lappend powers [list $state [expr {$vdd * $current}]]
        incr index
    }
    return $powers
}

# the leakage of a state, whichever order its pins are listed in
proc char::state_power {powers state} {
    foreach item $powers {
        lassign $item known power
        if {[lsort -stride 2 $known] eq [lsort -stride 2 $state]} {
            return $power
        }
    }
    error "no leakage was measured in state {$state}"
}

# One arc deck's points: per point {i j} and output edge (rise or fall) a dict of delay and slew (ns),
# energy (pJ) and input charge (C), checked for a settled output.
proc char::arc_points {values key powers vdd corner max_load label} {
    lassign $key kind pin output sense side
    set loads [decks::loads $max_load]
    set points [dict create]
    for {set i 0} {$i < [llength $decks::slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set load [lindex $loads $j]
            lassign [decks::timing [lindex $decks::slews $i] $load $max_load $corner] ramp start finish
            set window [expr {($finish - $start) * 1e-9}]
            foreach edge {e1 e2} {
                set name p${i}_${j}_$edge
                set input_value [expr {$edge eq "e1" ? 1 : 0}]
                set output_rises [expr {($sense eq "positive") == ($edge eq "e1")}]
                set output_edge [expr {$output_rises ? "rise" : "fall"}]
                set rail [expr {$output_rises ? $vdd : 0.0}]
                set end [dict get $values ${name}_end]
                if {abs($end - $rail) > $decks::settled_share * $vdd} {
                    error "$label: at slew [lindex $decks::slews $i] ns and load $load pF the output ends its $output_edge window at $end V, not within [expr {100 * $decks::settled_share}]% of $rail V"
                }
                set slew [dict get $values ${name}_slew]
                if {$slew <= 0} {
                    error "$label: at slew [lindex $decks::slews $i] ns and load $load pF the output's $output_edge transition is $slew s"
                }
                set after [dict merge $side [dict create $pin $input_value]]
                set supply [expr {-$vdd * ([dict get $values ${name}_qvpwr] + [dict get $values ${name}_qvpb])}]
                set energy [expr {$supply - [char::state_power $powers $after] * $window}]
                if {$output_rises} {
                    set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
                }
                set charge [dict get $values ${name}_qin]
                dict set points [list $i $j] $output_edge [dict create \
                    delay [expr {[dict get $values ${name}_delay] * 1e9}] \
                    slew [expr {$slew * 1e9}] \
                    energy [expr {$energy * 1e12}] \
                    input_charge [expr {$input_value ? -$charge : $charge}]]
            }
        }
    }
    return $points
}

# The slowest side state at every point and output edge: its delay, slew and energy go into the tables.
# sides is a list of {side points}. Returns per point and edge the chosen dict, with its side added.
proc char::slowest {sides} {
    set chosen [dict create]
    foreach item $sides {
        lassign $item side points
        dict for {point edges} $points {
            dict for {edge figures} $edges {
                if {![dict exists $chosen $point $edge] || [dict get $figures delay] > [dict get $chosen $point $edge delay]} {
                    dict set chosen $point $edge [dict merge $figures [dict create side $side]]
                }
            }
        }
    }
    return $chosen
}

# a table of one figure and edge, rows by slew
proc char::table {chosen edge figure} {
    set rows {}
    for {set i 0} {$i < [llength $decks::slews]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength $decks::load_positions]} {incr j} {
            lappend row [dict get $chosen [list $i $j] $edge $figure]
        }
        lappend rows $row
    }
    return $rows
}

# A pin's capacitance in pF for each input edge, {rise C fall C}: its charge over the swing at the typical
# point {i j}, the greatest over the side states. sides is a list of {side points} of one arc.
proc char::pin_capacitance {sides sense vdd typical} {
    set capacitance [dict create]
    set input_rise [expr {$sense eq "positive" ? "rise" : "fall"}]
    set input_fall [expr {$sense eq "positive" ? "fall" : "rise"}]
    foreach item $sides {
        lassign $item side points
        set point [dict get $points $typical]
        foreach {input_edge output_edge} [list rise $input_rise fall $input_fall] {
            set value [expr {[dict get $point $output_edge input_charge] / $vdd * 1e12}]
            if {![dict exists $capacitance $input_edge] || $value > [dict get $capacitance $input_edge]} {
                dict set capacitance $input_edge $value
            }
        }
    }
    return $capacitance
}

# Every figure of one cell at one corner, from its runs' values: a dict that liberty::write takes.
proc char::figures {cell corner planned results} {
    set values [decks::corner $corner]
    set vdd [dict get $values vdd]
    lassign [char::cell_plan $cell $corner] ports inputs arcs
    lassign [char::size $cell] width height
    set powers ""
    set by_arc [dict create]
    foreach item $planned result $results {
        lassign $item key run
        if {[lindex $key 0] eq "static"} {
            set powers [char::leakage $result $inputs $vdd]
        }
    }
    if {$powers eq ""} {
        error "$cell at $corner: no static deck was run"
    }
    foreach item $planned result $results {
        lassign $item key run
        if {[lindex $key 0] ne "arc"} {
            continue
        }
        lassign $key kind pin output sense side
        set label "$cell at $corner, deck [lindex $run 0]"
        set points [char::arc_points $result $key $powers $vdd $corner [cells::get $cell max_load] $label]
        dict lappend by_arc [list $pin $output $sense] [list $side $points]
    }

    set timing {}
    set capacitance [dict create]
    dict for {arc sides} $by_arc {
        set typical [decks::typical $decks::slews [decks::loads [cells::get $cell max_load]]]
        lassign $arc pin output sense
        set chosen [char::slowest $sides]
        set tables [dict create]
        foreach {name edge figure} {
            cell_rise rise delay cell_fall fall delay
            rise_transition rise slew fall_transition fall slew
            rise_power rise energy fall_power fall energy
        } {
            dict set tables $name [char::table $chosen $edge $figure]
        }
        lappend timing [dict create pin $pin output $output sense $sense tables $tables]
        # a pin that drives several outputs takes the greatest of its arcs
        dict for {edge value} [char::pin_capacitance $sides $sense $vdd $typical] {
            if {![dict exists $capacitance $pin $edge] || $value > [dict get $capacitance $pin $edge]} {
                dict set capacitance $pin $edge $value
            }
        }
    }
    foreach pin $inputs {
        if {![dict exists $capacitance $pin]} {
            error "$cell at $corner: the input $pin switches no output, so it has no measured capacitance"
        }
    }

    return [dict create cell $cell corner $corner vdd $vdd temp [dict get $values temp] \
        area [format %.4f [expr {$width * $height}]] ports $ports inputs $inputs \
        outputs [cells::get $cell outputs] leakage $powers timing $timing capacitance $capacitance \
        slews $decks::slews loads [expr {[llength $timing] ? [decks::loads [cells::get $cell max_load]] : {}}]]
}

# The figures of one cell and corner from its planned runs and their {status log} outcomes.
proc char::collect {cell corner items outcomes} {
    set results {}
    foreach item $items outcome $outcomes {
        if {[catch {ngspice::outcome_values [lindex $item 1] $outcome} values]} {
            error "$cell at $corner: $values"
        }
        lappend results $values
    }
    return [char::figures $cell $corner $items $results]
}

# Characterise cells at corners: every deck runs in its own folder, at most jobs at once. Returns the path of
# each Liberty file written.
proc char::run {cells corners {jobs ""}} {
    variable out
    set planned {}
    set runs {}
    foreach cell $cells {
        foreach corner $corners {
            set items [char::runs $cell $corner]
            lappend planned [list $cell $corner $items]
            foreach item $items {
                lappend runs [lindex $item 1]
            }
        }
    }
    puts "characterising [llength $cells] cells at [llength $corners] corners: [llength $runs] ngspice decks"
    set outcomes [ngspice::launch $runs $jobs]

    set written {}
    set index 0
    foreach entry $planned {
        lassign $entry cell corner items
        set count [llength $items]
        set figures [char::collect $cell $corner $items [lrange $outcomes $index [expr {$index + $count - 1}]]]
        incr index $count
        set path [file join $out $corner $cell.lib]
        file mkdir [file dirname $path]
        set handle [open $path w]
        puts -nonewline $handle [liberty::write $figures]
        close $handle
        lappend written $path
    }
    return $written
}

proc char::usage {} {
    return "usage: tclsh char/char.tcl ?-jobs N? ?-corner NAME? ?CELL ...?"
}

proc char::main {arguments} {
    variable root
    cd $root
    set jobs ""
    set corners [dict keys $zr::corners]
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -jobs {
                set arguments [lassign $arguments jobs]
                if {![string is integer -strict $jobs] || $jobs < 1} {
                    error [char::usage]
                }
            }
            -corner {
                set arguments [lassign $arguments corner]
                decks::corner $corner
                set corners [list $corner]
            }
            default {
                if {[string match -* $word]} {
                    error [char::usage]
                }
                cells::get $word outputs
                lappend cells $word
            }
        }
    }
    if {![llength $cells]} {
        set cells [cells::names]
    }
    foreach path [char::run $cells $corners $jobs] {
        puts "wrote $path"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
    exit 0
}
