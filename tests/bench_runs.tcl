# running a bench's generated deck in plain ngspice, for the benches' tests
source char/ngspice.tcl

# The deck with header lines after its title. Its figures go to values.txt rather than to stdout, where a pipe
# lets ngspice's stderr break into a line of stdout.
proc bench_text {deck header} {
    set lines [linsert [split $deck \n] 1 {*}$header]
    set out {}
    foreach line $lines {
        if {[regexp {^\s*echo "[^"]+ = \$&\w+"$} $line]} {
            append line " >> values.txt"
        }
        lappend out $line
    }
    return [join $out \n]
}

# every name that a values file holds, after the shared reader has passed each line
proc bench_printed {path} {
    set handle [open $path]
    set names {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(\S+)\s+=} $line -> name]} {
            lappend names $name
        }
    }
    close $handle
    return $names
}

# Runs of {name text expected} at once, each in build/tests/<bench>/<name>. Returns for each name its values, log
# and printed names.
proc bench_runs {bench runs} {
    set launched {}
    foreach run $runs {
        lassign $run name text expected
        lappend launched [list [file join build tests $bench $name] $text $expected values.txt]
    }
    set results [dict create]
    foreach run $runs launch $launched outcome [ngspice::launch $launched] {
        set name [lindex $run 0]
        if {[catch {ngspice::outcome_values $launch $outcome} values]} {
            error "ngspice failed on $name: $values"
        }
        set printed [bench_printed [file join [lindex $launch 0] values.txt]]
        dict set results $name [dict create values $values log [lindex $outcome 1] printed $printed]
    }
    return $results
}

proc bench_run {bench name text expected} {
    return [dict get [bench_runs $bench [list [list $name $text $expected]]] $name]
}

# the kit's models at tt_025C_1v80, with the given gmin
proc bench_kit {gmin} {
    set corner [dict get $zr::corners tt_025C_1v80]
    return [list ".lib [ngspice::lib_path] [dict get $corner process]" ".option gmin=$gmin" \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"]
}

proc bench_near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# the extracted netlists, made by signoff extract when one is missing
proc bench_extracted {cells} {
    set missing {}
    foreach cell $cells {
        if {![file readable [file join build extracted $cell.spice]]} {
            lappend missing $cell
        }
    }
    if {[llength $missing]} {
        if {[catch {exec signoff extract signoff/zr.toml {*}$missing 2>@1} output]} {
            error "signoff extract signoff/zr.toml $missing failed: [string range $output end-600 end]"
        }
    }
    set paths {}
    foreach cell $cells {
        set path [file join build extracted $cell.spice]
        if {![file readable $path]} {
            error "$path is not there after signoff extract signoff/zr.toml $cell"
        }
        lappend paths [file normalize $path]
    }
    return $paths
}
