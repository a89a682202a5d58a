#!/usr/bin/env tclsh
# Verilog models with specify delays, from each cell's typical Liberty

set here [file dirname [file normalize [info script]]]
source [file join $here .. tech zr_template.tcl]
source [file join $here liberty_read.tcl]
source [file join $here cells.tcl]
source [file join $here decks.tcl]

namespace eval verilog {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable out build/verilog
}

# the corner whose Liberty the models take: the template's tt corner
proc verilog::typical_corner {} {
    set found {}
    dict for {corner values} $zr::corners {
        if {[dict get $values process] eq "tt"} {
            lappend found $corner
        }
    }
    if {[llength $found] != 1} {
        error "the template has [llength $found] corners of process tt ([join $found {, }]), not one"
    }
    return [lindex $found 0]
}

# a Liberty function as a Verilog expression: 1 is 1'b1
proc verilog::expression {function} {
    set text [liberty_read::function_text $function]
    if {$text in {0 1}} {
        return 1'b$text
    }
    return $text
}

# Everything a model needs from one Liberty: a dict of cell, power (pg pins), inputs, outputs (pin to
# function) and arcs, each arc a dict of pin, output, sense, rise, fall, slew and load.
proc verilog::read_cell {cell path} {
    if {![file readable $path]} {
        error "$cell: its Liberty $path is not there (tclsh char/char.tcl writes it)"
    }
    set library [liberty_read::read $path]
    liberty_read::check_nldm $library $path
    set corner [verilog::typical_corner]
    set conditions [liberty_read::simple $library default_operating_conditions]
    if {$conditions ne $corner} {
        error "$path: its operating conditions are $conditions, not $corner, the typical corner"
    }
    set group [liberty_read::only_cell $library $cell $path]

    set power [lmap pin [liberty_read::groups $group pg_pin] {lindex [dict get $pin names] 0}]
    set inputs {}
    set outputs [dict create]
    set arcs {}
    foreach pin [liberty_read::groups $group pin] {
        set name [lindex [dict get $pin names] 0]
        set direction [liberty_read::simple $pin direction]
        if {$direction eq "input"} {
            lappend inputs $name
            continue
        }
        if {$direction ne "output"} {
            error "[liberty_read::where $pin]: $cell pin $name is $direction, and the model writer knows input and output only"
        }
        dict set outputs $name [liberty_read::simple $pin function]
        foreach timing [liberty_read::groups $pin timing] {
            set related [liberty_read::simple $timing related_pin]
            if {[llength $related] != 1} {
                error "[liberty_read::where $timing]: an arc of $cell from '$related' to $name, where one pin was expected"
            }
            if {[liberty_read::count $timing simple timing_type] && [liberty_read::simple $timing timing_type] ne "combinational"} {
                error "[liberty_read::where $timing]: the arc of $cell from $related to $name is [liberty_read::simple $timing timing_type], not combinational"
            }
            foreach arc $arcs {
                if {[dict get $arc pin] eq $related && [dict get $arc output] eq $name} {
                    error "[liberty_read::where $timing]: $cell has a second arc from $related to $name"
                }
            }
            set figures [dict create pin $related output $name sense [liberty_read::simple $timing timing_sense]]
            foreach {table key} {cell_rise rise cell_fall fall} {
                set values [liberty_read::group $timing $table]
                lassign [liberty_read::table $values] slews loads
                set typical [decks::typical $slews $loads]
                lassign [liberty_read::point $values {*}$typical] value slew load
                if {$value < 0} {
                    error "[liberty_read::where $timing]: $table of $cell from $related to $name is $value ns at the typical point"
                }
                if {[dict exists $figures slew] && ([dict get $figures slew] != $slew || [dict get $figures load] != $load)} {
                    error "[liberty_read::where $timing]: cell_rise and cell_fall of $cell from $related to $name have other slews or loads at the typical point"
                }
                dict set figures $key $value
                dict set figures slew $slew
                dict set figures load $load
                dict set figures typical $typical
            }
            lappend arcs $figures
        }
    }
    if {[dict size $outputs] == 0} {
        error "$path: $cell has no output pin"
    }
    dict for {output function} $outputs {
        if {$function ni {0 1}} {
            set names [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]
            foreach input $inputs {
                set found 0
                foreach arc $arcs {
                    if {[dict get $arc pin] eq $input && [dict get $arc output] eq $output} {
                        set found 1
                    }
                }
                if {!$found && $input in $names} {
                    error "$path: $cell has no arc from $input to $output, whose function is $function"
                }
            }
        }
    }
    return [dict create cell $cell power $power inputs $inputs outputs $outputs arcs $arcs]
}

# the text of a model
proc verilog::module {cell path} {
    set model [verilog::read_cell $cell $path]
    set outputs [dict get $model outputs]
    set functions [lmap {output function} $outputs {string cat "$output = " [verilog::expression $function]}]
    set lines [list "// generated by char/verilog.tcl from $path" \
        "// $cell: [join $functions {, }]" \
        "`timescale 1ns / 1ps" \
        "`celldefine" \
        "module $cell ("]

    # ports: supplies under USE_POWER_PINS, then inputs and outputs as the Liberty lists them
    set signals [concat [lmap pin [dict get $model inputs] {string cat "input " $pin}] [lmap pin [dict keys $outputs] {string cat "output " $pin}]]
    lappend lines "`ifdef USE_POWER_PINS"
    set index 0
    foreach pin [dict get $model power] {
        incr index
        set comma [expr {$index < [llength [dict get $model power]] || [llength $signals] ? "," : ""}]
        lappend lines "    inout $pin$comma"
    }
    lappend lines "`endif"
    set index 0
    foreach signal $signals {
        incr index
        lappend lines "    $signal[expr {$index < [llength $signals] ? "," : ""}]"
    }
    lappend lines ");"
    dict for {output function} $outputs {
        lappend lines "    assign $output = [verilog::expression $function];"
    }

    set arcs [dict get $model arcs]
    if {[llength $arcs]} {
        lappend lines "" "    specify"
        set points [lsort -unique [lmap arc $arcs {list [dict get $arc slew] [dict get $arc load]}]]
        set indices [lsort -unique [lmap arc $arcs {dict get $arc typical}]]
        if {[llength $indices] > 1} {
            error "$cell: its tables put the typical point at [llength $indices] indices, and the comment states one"
        }
        lassign [lindex $indices 0] i j
        set point "index ($i, $j) of the tables, counted from 0"
        if {[llength $points] == 1} {
            lassign [lindex $points 0] slew load
            lappend lines "        // cell_rise and cell_fall in ns at $point: input slew $slew ns, load $load pF"
        } else {
            lappend lines "        // cell_rise and cell_fall in ns at $point"
        }
        foreach arc $arcs {
            if {[llength $points] > 1} {
                lappend lines "        // input slew [dict get $arc slew] ns, load [dict get $arc load] pF"
            }
            lappend lines "        ([dict get $arc pin] => [dict get $arc output]) = ([dict get $arc rise], [dict get $arc fall]);"
        }
        lappend lines "    endspecify"
    }
    lappend lines "endmodule" "`endcelldefine"
    return [join $lines \n]\n
}

# Writes out/<cell>.v for each cell from folder/<cell>.lib. Returns the paths written.
proc verilog::write {cells folder out} {
    file mkdir $out
    set written {}
    foreach cell $cells {
        set text [verilog::module $cell [file join $folder $cell.lib]]
        set path [file join $out $cell.v]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
        lappend written $path
    }
    return $written
}

proc verilog::usage {} {
    return "usage: tclsh char/verilog.tcl ?-lib FOLDER? ?-out FOLDER? ?CELL ...?"
}

proc verilog::main {arguments} {
    variable root
    variable out
    cd $root
    set folder [file join build lib [verilog::typical_corner]]
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -lib {
                set arguments [lassign $arguments folder]
            }
            -out {
                set arguments [lassign $arguments out]
            }
            default {
                if {[string match -* $word] || $word eq ""} {
                    error [verilog::usage]
                }
                cells::get $word outputs
                lappend cells $word
            }
        }
    }
    if {$folder eq "" || $out eq ""} {
        error [verilog::usage]
    }
    if {![llength $cells]} {
        set cells [cells::names]
    }
    foreach path [verilog::write $cells $folder $out] {
        puts "wrote $path"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {verilog::main $argv} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
    exit 0
}
