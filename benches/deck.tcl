# what the benches share: file reading, a cell's ports, the kit's sky130_fd_sc_hd files, the command line and the figures of a run's log

namespace eval deck {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
}

proc deck::read_file {path what} {
    if {![file readable $path]} {
        error "$path is not there, so $what is unknown"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The figures of a run log: {values reasons twice}. values maps a name printed as "name = value" to its text,
# reasons maps a name printed as "name not printed: reason" to the reason, and twice lists names printed more
# than once.
proc deck::read_log {path label} {
    set text [deck::read_file $path "the run's figures"]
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
proc deck::figure {log path label name {optional ""}} {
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
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$label: $name is '$value' in $path, which is not a number"
    }
    return $value
}

# whether a netlist file holds a .subckt of the cell
proc deck::holds {path cell} {
    set text [deck::read_file $path "the ports of $cell"]
    return [regexp -nocase -line "^\\.subckt\\s+[string map {. \\.} $cell]\\s" $text]
}

# The ports of a cell from the first of netlists that holds it, and else from path. Tests pass their stand-ins
# as netlists.
proc deck::ports {cell path netlists} {
    foreach netlist $netlists {
        if {[deck::holds $netlist $cell]} {
            return [cells::ports $netlist $cell]
        }
    }
    return [cells::ports $path $cell]
}

proc deck::kit_path {kit args} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit $kit can't be found"
    }
    set folder [file join $env(PDK_ROOT) $kit]
    if {![file isdirectory $folder]} {
        error "the kit $kit is not in $env(PDK_ROOT)"
    }
    return [file join $folder {*}$args]
}

proc deck::hd_netlist {{kit ""}} {
    return [deck::kit_path [expr {$kit eq "" ? $zr::kit : $kit}] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

proc deck::hd_lef {{kit ""}} {
    return [deck::kit_path [expr {$kit eq "" ? $zr::kit : $kit}] libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
}

proc deck::hd_sites {{kit ""}} {
    return [deck::kit_path [expr {$kit eq "" ? $zr::kit : $kit}] libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
}

# a paragraph as comment lines of at most 112 characters
proc deck::comment {text} {
    set lines {}
    set line "*"
    foreach word [regexp -all -inline {\S+} $text] {
        if {[string length "$line $word"] > 112} {
            lappend lines $line
            set line "*"
        }
        append line " $word"
    }
    lappend lines $line
    return $lines
}

# tclsh SCRIPT ?write|check?: write the deck that generate (a script) returns to the project's deck_path, or
# compare the committed deck with it
proc deck::main {script deck_path generate arguments} {
    variable root
    set usage "usage: tclsh $script ?write|check?"
    if {[llength $arguments] > 1} {
        error $usage
    }
    set path [file join $root $deck_path]
    switch -- [lindex $arguments 0] {
        "" - write {
            set handle [open $path w]
            puts -nonewline $handle [uplevel #0 $generate]
            close $handle
            puts "wrote $deck_path"
            return 0
        }
        check {
            if {[deck::read_file $path "the committed deck"] ne [uplevel #0 $generate]} {
                puts "$deck_path differs from the deck that $script writes (tclsh $script)"
                return 1
            }
            puts "$deck_path is the deck that $script writes"
            return 0
        }
        default {
            error $usage
        }
    }
}
