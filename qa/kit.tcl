# QA kit: the library's template, findings, and the tools that the checks run

namespace eval qa {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # the values that every check may read, and the form of each
    variable required {
        library name  kit name  grid um  site name  site_width um  row_height um  rail_width um
        rail_layer name  rails names2  wells names2  nwell um2  tap_cell name  fill_cells names
        tap_reach_um um  tap_pitch_sites count
    }

    # Magic's types that lie on each routing layer of a LEF: the metal, and the contacts to the layers below and
    # above it, which Magic keeps as types of their own
    variable magic_types {
        met1 {metal1 viali via1}  met2 {metal2 via1 via2}  met3 {metal3 via2 via3}
        met4 {metal4 via3 via4}  met5 {metal5 via4}
    }

    variable findings {}
    variable failures {}
    variable usage "usage: tclsh qa/qa.tcl --template T --lef L ... --gds G ... \[--report-only\] \[--out DIR\] \[--jobs N\]"
}

source [file join [file dirname [info script]] tap_rule.tcl]

# A template is a Tcl file that defines one namespace holding `library` and the values above. It is sourced in
# an interpreter of its own, so that it can source what it needs and leave nothing behind.
proc qa::read_template {path} {
    variable required
    if {![file readable $path]} {
        error "the template $path is not there"
    }
    set child [interp create]
    set before [$child eval {namespace children ::}]
    if {[catch {$child eval [list source $path]} message]} {
        interp delete $child
        error "the template $path did not load: $message"
    }
    set spaces {}
    foreach space [$child eval {namespace children ::}] {
        if {$space ni $before && [$child eval [list info exists ${space}::library]]} {
            lappend spaces $space
        }
    }
    if {[llength $spaces] != 1} {
        interp delete $child
        error "the template $path must define one namespace with a value 'library', and it defines [llength $spaces]"
    }
    set space [lindex $spaces 0]

    set template [dict create path $path]
    foreach {key form} $required {
        if {![$child eval [list info exists ${space}::$key]]} {
            interp delete $child
            error "the template $path gives no value for '$key'"
        }
        set value [$child eval [list set ${space}::$key]]
        if {[catch {qa::template_value $form $value} problem]} {
            interp delete $child
            error "the template $path gives '$key' as '$value', which is not $problem"
        }
        dict set template $key $value
    }
    # optional: sites of the library other than the template's, whose cells the arrays leave out
    set others {}
    if {[$child eval [list info exists ${space}::other_sites]]} {
        set others [$child eval [list set ${space}::other_sites]]
        if {[catch {llength $others}]} {
            interp delete $child
            error "the template $path gives 'other_sites' as '$others', which is not a list of names"
        }
    }
    dict set template other_sites $others
    interp delete $child

    variable magic_types
    if {![dict exists $magic_types [dict get $template rail_layer]]} {
        error "the template $path gives 'rail_layer' as [dict get $template rail_layer], which is not one of\
            [join [dict keys $magic_types] {, }]"
    }
    foreach key {grid site_width row_height rail_width} {
        if {[dict get $template $key] <= 0} {
            error "the template $path gives '$key' as [dict get $template $key], which is not positive"
        }
    }
    foreach key {site_width row_height rail_width tap_reach_um} {
        if {[qa::nm [dict get $template $key]] % [qa::nm [dict get $template grid]]} {
            error "the template $path gives '$key' as [dict get $template $key], which is off its own grid"
        }
    }
    return $template
}

# checks the form of one template value; returns nothing or raises what it should have been
proc qa::template_value {form value} {
    switch -- $form {
        name {
            if {[llength $value] != 1 || $value eq ""} { error "one name" }
        }
        names {
            if {[llength $value] < 1} { error "a list of names" }
        }
        names2 {
            if {[llength $value] != 2} { error "two names" }
        }
        um {
            if {![string is double -strict $value]} { error "a number of um" }
        }
        um2 {
            if {[llength $value] != 2 || ![string is double -strict [lindex $value 0]]
                || ![string is double -strict [lindex $value 1]] || [lindex $value 0] >= [lindex $value 1]} {
                error "two rising numbers of um"
            }
        }
        count {
            if {![string is integer -strict $value] || $value < 1} { error "a whole number above 0" }
        }
        default {
            error "a known form ($form)"
        }
    }
}

# a template value in nm
proc qa::tnm {template key} {
    return [qa::nm [dict get $template $key]]
}

# findings: one a problem found in the library
proc qa::finding {check where what} {
    variable findings
    lappend findings [list $check $where $what]
}

# a note: something the kit saw that is not a finding
proc qa::note {check message} {
    variable notes
    lappend notes [list $check $message]
}

# a check that could not run
proc qa::failure {check message} {
    variable failures
    lappend failures [list $check $message]
}

# the path of a program, or an error naming it
proc qa::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "the tool $name is not on PATH"
    }
    return [lindex $path 0]
}

# Runs a Magic script in batch in its own folder, with the settings as environment variables. The script must
# print "QA MAGIC DONE" as its last act, because Magic leaves a batch script that fails half-way with exit 0.
proc qa::magic {folder script template settings} {
    return [qa::magic_finish [qa::magic_start $folder $script $template $settings]]
}

# Starts a Magic run in the background: returns a handle for qa::magic_finish. Runs started together go on side by
# side, each in its own folder.
proc qa::magic_start {folder script template settings} {
    global env
    set magic [qa::tool magic]
    set kit [dict get $template kit]
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so Magic can't load $kit"
    }
    set rc [file join $env(PDK_ROOT) $kit libs.tech magic $kit.magicrc]
    if {![file readable $rc]} {
        error "the kit's Magic start-up file $rc is not there"
    }
    set folder [file normalize $folder]
    set script [file normalize $script]
    file mkdir $folder
    # unsetting the whole env array would cut Tcl's link to the environment, so each setting is put back alone
    set saved [dict create]
    foreach {key value} $settings {
        if {[info exists env($key)]} {
            dict set saved $key $env($key)
        }
        set env($key) $value
    }
    set here [pwd]
    cd $folder
    set failed [catch {open [list | $magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1] r} channel]
    cd $here
    foreach {key value} $settings {
        if {[dict exists $saved $key]} {
            set env($key) [dict get $saved $key]
        } else {
            unset env($key)
        }
    }
    if {$failed} {
        error "Magic could not be started: $channel"
    }
    return [list $channel $folder $script]
}

# Waits for a Magic run to end and returns what it printed, or an error with the end of its log
proc qa::magic_finish {handle} {
    lassign $handle channel folder script
    set output [read $channel]
    set failed [catch {close $channel} message]
    set log [file join $folder [file rootname [file tail $script]].log]
    set file [open $log w]
    puts $file $output
    close $file
    if {$failed || ![regexp -line {^QA MAGIC DONE$} $output]} {
        set tail [join [lrange [split [string trim $output] \n] end-15 end] \n]
        error "Magic did not finish [file tail $script] (log in $log):\n$tail"
    }
    return $output
}

# nm as um for a finding
proc qa::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc qa::places {count} {
    return [expr {$count == 1 ? "1 place" : "$count places"}]
}

# text of a file, or an error naming it
proc qa::slurp {path} {
    if {![file readable $path]} {
        error "$path is not there"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
