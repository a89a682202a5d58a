# unit-test harness: case, expect, expect_error

namespace eval harness {
    variable passed 0
    variable failed 0
    variable missed {}
    variable failures {}
    variable misses [dict create]
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc harness::read_misses {} {
    variable misses
    variable root
    set path [file join $root tests misses]
    if {![file exists $path]} {
        return
    }
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            error "tests/misses: a line with no reason: $line"
        }
        dict set misses $name $reason
    }
    close $handle
}

# A case passes when its body returns and fails when it raises an error. A case listed in tests/misses is
# reported and not counted as a failure; once it passes, it counts as one until its line is removed.
proc case {name body} {
    set outcome [catch {uplevel #0 $body} message]
    if {[dict exists $harness::misses $name]} {
        if {$outcome} {
            lappend harness::missed $name
            puts "miss  $name: $message (listed: [dict get $harness::misses $name])"
        } else {
            incr harness::failed
            lappend harness::failures $name
            puts "FAIL  $name: passes now, so take it off tests/misses"
        }
        return
    }
    if {$outcome} {
        incr harness::failed
        lappend harness::failures $name
        puts "FAIL  $name: $message"
    } else {
        incr harness::passed
        puts "ok    $name"
    }
}

proc expect {condition {what ""}} {
    if {![uplevel 1 [list expr $condition]]} {
        if {$what eq ""} {
            set what [uplevel 1 [list subst $condition]]
        }
        error "expected $condition ($what)"
    }
}

# The script must raise an error whose message matches pattern (a glob).
proc expect_error {pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error, where one matching '$pattern' was expected"
    }
    if {![string match $pattern $message]} {
        error "the error '$message' does not match '$pattern'"
    }
    return $message
}

# a fresh run folder for one case, build/tests/<group>/<name>
proc scratch {group name} {
    set folder [file join build tests $group $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc harness::finish {} {
    variable passed
    variable failed
    variable missed
    if {[llength $missed]} {
        puts "listed misses: [llength $missed] ([join $missed {, }])"
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

harness::read_misses
