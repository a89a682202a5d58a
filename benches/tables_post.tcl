#!/usr/bin/env tclsh
# the tables bench's post script: each figure of the run in $SIGNOFF_DIR beside OpenSTA's reading of the Liberty

source [file join [file dirname [file normalize [info script]]] tables.tcl]

namespace eval tables {
    # the Liberty that signoff judges, one library a cell and corner
    variable liberty lib/{corner}/{cell}.lib
}

# The figures that a run printed to its log as "name = number" lines, for every expected name
proc tables::read_log {path expected} {
    set log [deck::read_log $path "the tables bench"]
    set values [dict create]
    foreach name $expected {
        dict set values $name [deck::figure $log $path "the tables bench" $name]
    }
    return $values
}

# The slowest side state's figures of each arc, point and output edge: a dict keyed {cell pin output point edge}
# of {delay transition}, in ps, each the greatest over the arc's side states.
proc tables::simulated {instances values {points ""}} {
    set slowest [dict create]
    foreach point [tables::point_list $points] {
        set name [lindex $point 0]
        foreach instance $instances {
            foreach input_edge {rise fall} {
                set edge [tables::output_edge [dict get $instance sense] $input_edge]
                set key [list [dict get $instance cell] [dict get $instance pin] [dict get $instance output] $name $edge]
                foreach figure {delay transition} {
                    set value [dict get $values [dict get $instance tag]_${name}_${edge}_${figure}_ps]
                    if {![dict exists $slowest $key $figure] || $value > [dict get $slowest $key $figure]} {
                        dict set slowest $key $figure $value
                    }
                }
            }
        }
    }
    return $slowest
}

# the allowance of a value against ngspice's, in ps, and the share of it that their difference takes
proc tables::allowance {simulated_ps} {
    variable share
    variable least_ps
    return [expr {max($share * abs($simulated_ps), $least_ps)}]
}

proc tables::error_share {table_ps simulated_ps} {
    return [expr {abs($table_ps - $simulated_ps) / [tables::allowance $simulated_ps]}]
}

# A Verilog netlist and an OpenSTA script that read every arc of the cells at every point: one instance a cell,
# pin and point, each input on a port of its own. Returns {verilog script queries}, each query {instance cell pin
# output point slew load}.
proc tables::sta_files {instances corner {points ""}} {
    variable liberty
    set arcs [dict create]
    foreach instance $instances {
        dict set arcs [list [dict get $instance cell] [dict get $instance pin] [dict get $instance output]] \
            [dict get $instance ports]
    }
    set ports {}
    set bodies {}
    set queries {}
    set libraries {}
    set index 0
    dict for {arc cell_ports} $arcs {
        lassign $arc cell pin output
        set path [string map [list \{corner\} $corner \{cell\} $cell] $liberty]
        if {![file readable $path]} {
            error "$path is not there, so the tables of $cell at $corner can't be read"
        }
        if {$path ni $libraries} {
            lappend libraries $path
        }
        foreach point [tables::point_list $points] {
            lassign $point name kind slew_position load_position slew
            set instance u$index
            set connections {}
            foreach port $cell_ports {
                if {$port in $cells::supplies} {
                    continue
                }
                lappend ports ${instance}_$port
                lappend connections ".$port\(${instance}_$port\)"
            }
            lappend bodies "  $cell $instance ([join $connections {, }]);"
            lappend queries [list $instance $cell $pin $output $name $slew [tables::load $cell $load_position]]
            incr index
        }
    }
    set verilog [list "// tables bench: one instance a cell, pin and point, written by benches/tables_post.tcl" \
        "module tables ([join $ports {, }]);"]
    foreach query $queries {
        lassign $query instance cell pin output
        foreach port [dict get $arcs [list $cell $pin $output]] {
            if {$port in $cells::supplies} {
                continue
            }
            lappend verilog "  [expr {$port eq $output ? "output" : "input"}] ${instance}_$port;"
        }
    }
    lappend verilog {*}$bodies "endmodule"

    set script {}
    foreach path $libraries {
        lappend script "read_liberty [file normalize $path]"
    }
    lappend script "read_verilog tables.v" "link_design tables"
    foreach query $queries {
        lassign $query instance cell pin output name slew load
        lappend script "set_input_transition $slew \[get_ports ${instance}_$pin\]" \
            "set_load $load \[get_ports ${instance}_$output\]"
    }
    foreach query $queries {
        lassign $query instance cell pin output
        lappend script "puts \"query $instance\"" "report_dcalc -from $instance/$pin -to $instance/$output -digits 6"
    }
    return [list [join $verilog \n]\n [join $script \n]\n $queries]
}

# OpenSTA's report_dcalc output as a dict keyed by instance and output edge, of {delay transition} in ps
proc tables::read_sta {text queries} {
    set readings [dict create]
    set instance ""
    set edge ""
    foreach line [split $text \n] {
        if {[regexp -nocase {warning|error} $line]} {
            error "OpenSTA: [string trim $line]"
        }
        if {[regexp {^query (\S+)$} $line -> instance]} {
            set edge ""
        } elseif {[regexp {^\S+ [\^v] -> \S+ ([\^v])$} $line -> mark]} {
            if {$instance eq ""} {
                error "OpenSTA printed an arc before any query: $line"
            }
            set edge [expr {$mark eq "^" ? "rise" : "fall"}]
        } elseif {[regexp {^(Delay|Slew) = (\S+)$} $line -> kind value]} {
            if {$edge eq ""} {
                error "OpenSTA printed '$line' outside an arc"
            }
            if {![string is double -strict $value]} {
                error "OpenSTA printed '$line', which holds no number"
            }
            set figure [expr {$kind eq "Delay" ? "delay" : "transition"}]
            if {[dict exists $readings $instance $edge $figure]} {
                error "OpenSTA printed the $figure of $instance on its $edge edge twice"
            }
            dict set readings $instance $edge $figure [expr {$value * 1000.0}]
        }
    }
    foreach query $queries {
        set instance [lindex $query 0]
        foreach edge {rise fall} {
            foreach figure {delay transition} {
                if {![dict exists $readings $instance $edge $figure]} {
                    error "OpenSTA printed no $figure of $instance ([lrange $query 1 3]) on its $edge edge"
                }
            }
        }
    }
    return $readings
}

# OpenSTA run on the files in folder
proc tables::run_sta {folder verilog script} {
    if {[auto_execok sta] eq ""} {
        error "sta (OpenSTA) is not on PATH"
    }
    foreach {name text} [list tables.v $verilog tables_sta.tcl $script] {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    set here [pwd]
    cd $folder
    set status [catch {exec sta -no_init -exit tables_sta.tcl 2>@1} output]
    cd $here
    set handle [open [file join $folder tables_sta.log] w]
    puts -nonewline $handle $output
    close $handle
    if {$status} {
        error "OpenSTA failed on [file join $folder tables_sta.tcl]: [string range $output end-400 end]"
    }
    return $output
}

# Every compared entry as {cell pin output table point kind slew load table_ps ngspice_ps share}, and the greatest
# share of each cell and kind as a dict.
proc tables::compare {simulated queries readings {points ""}} {
    set kinds [dict create]
    foreach point [tables::point_list $points] {
        dict set kinds [lindex $point 0] [lindex $point 1]
    }
    set rows {}
    set worst [dict create]
    foreach query $queries {
        lassign $query instance cell pin output name slew load
        set kind [dict get $kinds $name]
        foreach edge {rise fall} {
            foreach figure {delay transition} table [list cell_$edge ${edge}_transition] {
                set table_ps [dict get $readings $instance $edge $figure]
                set ngspice_ps [dict get $simulated [list $cell $pin $output $name $edge] $figure]
                set share [tables::error_share $table_ps $ngspice_ps]
                lappend rows [list $cell $pin $output $table $name $kind $slew $load $table_ps $ngspice_ps $share]
                if {![dict exists $worst $cell $kind] || $share > [dict get $worst $cell $kind]} {
                    dict set worst $cell $kind $share
                }
            }
        }
    }
    return [list $rows $worst]
}

# the compared entries, greatest share first, as CSV
proc tables::csv {rows} {
    set lines [list "cell,pin,output,table,point,kind,slew_ns,load_pf,liberty_ps,ngspice_ps,share"]
    foreach row [lsort -real -decreasing -index end $rows] {
        lassign $row cell pin output table name kind slew load table_ps ngspice_ps share
        lappend lines [join [list $cell $pin $output $table $name $kind $slew $load [format %.3f $table_ps] \
            [format %.3f $ngspice_ps] [format %.4f $share]] ,]
    }
    return [join $lines \n]\n
}

# The post script of one run: reads the run's log, runs OpenSTA at the corner, writes tables.csv beside the log
# and returns the figure lines.
proc tables::post {folder corner {cells ""} {points ""}} {
    if {$folder eq ""} {
        error "SIGNOFF_DIR is not set, so the run's figures can't be found"
    }
    if {$corner eq ""} {
        error "SIGNOFF_CORNER is not set, so the corner's Liberty is unknown"
    }
    decks::corner $corner
    if {$cells eq ""} {
        set cells [tables::cells]
    }
    set instances [tables::instances $cells]
    set values [tables::read_log [file join $folder run.log] [tables::figures $instances $points]]
    set simulated [tables::simulated $instances $values $points]
    lassign [tables::sta_files $instances $corner $points] verilog script queries
    set readings [tables::read_sta [tables::run_sta $folder $verilog $script] $queries]
    lassign [tables::compare $simulated $queries $readings $points] rows worst
    set handle [open [file join $folder tables.csv] w]
    puts -nonewline $handle [tables::csv $rows]
    close $handle

    set lines {}
    foreach cell $cells {
        foreach kind {settled between} {
            if {[dict exists $worst $cell $kind]} {
                lappend lines "${cell}_${kind}_share = [format %.4f [dict get $worst $cell $kind]]"
            }
        }
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : ""}]
    if {[catch {tables::post $folder $corner} lines]} {
        puts stderr "tables_post: $lines"
        exit 1
    }
    puts [join $lines \n]
}
