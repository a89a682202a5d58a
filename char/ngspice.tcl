# ngspice runs for the studies, the characteriser and the tests: the kit's models and settings, one thread a run

source [file join [file dirname [file normalize [info script]]] .. tech zr_template.tcl]

namespace eval ngspice {
    variable running 0
}

# ZR_JOBS, or every core
proc ngspice::jobs {} {
    global env
    if {[info exists env(ZR_JOBS)]} {
        set jobs $env(ZR_JOBS)
    } elseif {[catch {exec nproc} jobs]} {
        error "nproc failed, so the number of ngspice runs at once is unknown: set ZR_JOBS"
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "ZR_JOBS or nproc gives '$jobs', which is no number of runs"
    }
    return $jobs
}

proc ngspice::lib_path {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's combined models can't be found"
    }
    return [file join $env(PDK_ROOT) $zr::kit libs.tech combined sky130.lib.spice]
}

proc ngspice::read_values {path expected} {
    if {![file readable $path]} {
        error "$path is not there, so ngspice printed no values"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            error "$path:$number: an unparsed line: $line"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$path:$number: $name has the value '$value', which is not a number"
        }
        if {[dict exists $values $name]} {
            error "$path:$number: $name is printed twice"
        }
        dict set values $name $value
    }
    set found [dict create]
    foreach name $expected {
        if {![dict exists $values $name]} {
            error "$path has no $name"
        }
        dict set found $name [dict get $values $name]
    }
    return $found
}

proc ngspice::check_log {log status} {
    foreach line [split $log \n] {
        if {[regexp -nocase {error|warning|could not|cannot|abort|singular|not converge|timestep too small} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
    if {$status ne "0"} {
        error "ngspice exited with status $status"
    }
}

proc ngspice::spinit_path {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's ngspice settings can't be found"
    }
    return [file join $env(PDK_ROOT) $zr::kit libs.tech ngspice spinit]
}

# The set lines of the kit's spinit, which every deck runs with. They must set ngbehavior, because it changes
# which model bins ngspice takes.
proc ngspice::kit_settings {path} {
    if {![file readable $path]} {
        error "the kit's ngspice settings $path are not there, so no deck can run as the kit runs ngspice"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set settings {}
    set behaviour ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^set\s+([A-Za-z_][A-Za-z0-9_]*)(?:\s*=\s*(\S+))?$} $line -> name value]} {
            error "$path:$number: an unparsed line: $line"
        }
        if {$value eq ""} {
            lappend settings "set $name"
        } else {
            lappend settings "set $name=$value"
        }
        if {$name eq "ngbehavior"} {
            set behaviour $value
        }
    }
    if {$behaviour eq ""} {
        error "$path sets no ngbehavior, so the decks' model binning is not the kit's"
    }
    return $settings
}

# the kit's settings, read once
proc ngspice::settings {} {
    variable settings
    if {![info exists settings]} {
        set settings [ngspice::kit_settings [ngspice::spinit_path]]
    }
    return $settings
}

proc ngspice::behaviour {} {
    foreach setting [ngspice::settings] {
        if {[regexp {^set ngbehavior=(\S+)$} $setting -> value]} {
            return $value
        }
    }
    error "the kit's ngspice settings set no ngbehavior"
}

proc ngspice::finished {index channel} {
    variable running
    variable outcome
    append outcome($index,log) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } elseif {[lindex $code 0] eq "CHILDKILLED"} {
            set status "killed by [lindex $code 2]"
        }
    }
    set outcome($index,status) $status
    incr running -1
}

# Runs of {folder deck expected ?file?}, at most jobs at once, each with the kit's settings and one thread. Returns
# {status log} of each run.
proc ngspice::launch {runs {jobs ""}} {
    variable running
    variable outcome
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {$jobs eq ""} {
        set jobs [ngspice::jobs]
    }
    set settings [ngspice::settings]
    global env
    set env(OMP_NUM_THREADS) 1
    array unset outcome
    set running 0
    set here [pwd]
    set index 0
    foreach run $runs {
        lassign $run folder deck
        file delete -force $folder
        file mkdir $folder
        set handle [open [file join $folder deck.spice] w]
        puts -nonewline $handle $deck
        close $handle
        set handle [open [file join $folder .spiceinit] w]
        puts $handle [join $settings \n]
        puts $handle "set num_threads=1"
        close $handle

        while {$running >= $jobs} {
            vwait ngspice::running
        }
        cd $folder
        set channel [open |[list ngspice -b deck.spice 2>@1] r]
        cd $here
        fconfigure $channel -blocking 0
        set outcome($index,log) ""
        incr running
        fileevent $channel readable [list ngspice::finished $index $channel]
        incr index
    }
    while {$running > 0} {
        vwait ngspice::running
    }

    set outcomes {}
    set index 0
    foreach run $runs {
        set handle [open [file join [lindex $run 0] ngspice.log] w]
        puts -nonewline $handle $outcome($index,log)
        close $handle
        lappend outcomes [list $outcome($index,status) $outcome($index,log)]
        incr index
    }
    return $outcomes
}

# the values of one finished run, which its deck prints as "name = value" lines into file (values.txt)
proc ngspice::outcome_values {run outcome} {
    lassign $run folder deck expected file
    if {$file eq ""} {
        set file values.txt
    }
    lassign $outcome status log
    if {[catch {
        ngspice::check_log $log $status
        set values [ngspice::read_values [file join $folder $file] $expected]
    } message]} {
        error "$folder: $message"
    }
    return $values
}

proc ngspice::run {runs {jobs ""}} {
    set results {}
    foreach run $runs outcome [ngspice::launch $runs $jobs] {
        lappend results [ngspice::outcome_values $run $outcome]
    }
    return $results
}
