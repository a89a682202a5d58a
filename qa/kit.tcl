# QA kit: the library's template, findings, and the tools that the checks run

namespace eval qa {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # the values that every check may read, and the form of each
    variable required {
        library name  kit name  grid um  site name  site_width um  row_height um  rail_width um
        rail_layer name  rails names2  wells names2  nwell um2  tap_cell name  fill_cells names
        tap_reach_um um  tap_pitch_sites count  routing_tracks tracks  boundary_layer gdslayer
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
    dict for {layer track} [dict get $template routing_tracks] {
        foreach value [lrange $track 1 2] {
            if {[qa::nm $value] % [qa::nm [dict get $template grid]]} {
                error "the template $path gives the $layer tracks as '$track', which is off its own grid"
            }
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
        tracks {
            qa::template_tracks $value
        }
        gdslayer {
            if {![regexp {^[0-9]+/[0-9]+$} $value]} { error "a GDS layer and datatype as N/M" }
        }
        default {
            error "a known form ($form)"
        }
    }
}

# Routing tracks, bottom layer first: {layer {direction pitch offset} ...}, with at least one layer of each
# direction
proc qa::template_tracks {value} {
    set form "a list of layers, each with {horizontal|vertical pitch offset}"
    if {[catch {dict size $value}] || ![dict size $value]} { error $form }
    set directions {}
    dict for {layer track} $value {
        lassign $track direction pitch offset
        if {[llength $track] != 3 || $direction ni {horizontal vertical} || ![string is double -strict $pitch]
            || ![string is double -strict $offset] || $pitch <= 0 || $offset < 0} {
            error "$form ($layer is '$track')"
        }
        lappend directions $direction
    }
    if {"horizontal" ni $directions || "vertical" ni $directions} {
        error "$form, and one of each direction"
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
    set failed [qa::in_folder $folder $settings {
        catch {open [list | $magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1] r} channel
    }]
    if {$failed} {
        error "Magic could not be started: $channel"
    }
    return [list $channel $folder $script]
}

# Evaluates body in the caller, in folder and with the settings as environment variables, and puts both back.
# Unsetting the whole env array would cut Tcl's link to the environment, so each setting is put back alone.
proc qa::in_folder {folder settings body} {
    global env
    set saved [dict create]
    foreach {key value} $settings {
        if {[info exists env($key)]} {
            dict set saved $key $env($key)
        }
        set env($key) $value
    }
    set here [pwd]
    cd $folder
    set failed [catch {uplevel 1 $body} result options]
    cd $here
    foreach {key value} $settings {
        if {[dict exists $saved $key]} {
            set env($key) [dict get $saved $key]
        } else {
            unset env($key)
        }
    }
    return -options $options $result
}

# Waits for a Magic run to end and returns what it printed, or an error with the end of its log
proc qa::magic_finish {handle} {
    lassign $handle channel folder script
    set output [read $channel]
    set failed [catch {close $channel} message]
    return [qa::finished Magic "QA MAGIC DONE" $folder $script $output $failed]
}

# Keeps a tool's output as the script's log in folder; returns the output, or an error with its end when the
# tool failed or did not print its last line
proc qa::finished {tool last folder script output failed} {
    set log [file join $folder [file rootname [file tail $script]].log]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$failed || ![regexp -line "^$last\$" $output]} {
        set tail [join [lrange [split [string trim $output] \n] end-15 end] \n]
        error "$tool did not finish [file tail $script] (log in $log):\n$tail"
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

# the kit's KLayout layer file, where the KLayout scripts read every GDS layer's number
proc qa::lyp_path {kit} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the KLayout layer file of $kit can't be found"
    }
    set path [file join $env(PDK_ROOT) $kit libs.tech klayout tech $kit.lyp]
    if {![file readable $path]} {
        error "the KLayout layer file $path of the kit $kit is not there"
    }
    return $path
}

# the Python that runs KLayout's module, a path or a name on PATH
proc qa::python {} {
    global env
    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set, so KLayout's Python can't be run"
    }
    set found [auto_execok $env(PYTHON_EXE)]
    if {![llength $found] || ![file executable [lindex $found 0]]} {
        error "PYTHON_EXE is $env(PYTHON_EXE), which is not an executable file"
    }
    return [lindex $found 0]
}

# Runs one of the kit's KLayout scripts on a job in folder, keeping what it printed in NAME.out and NAME.err;
# returns its lines before the last, which must be "QA KLAYOUT DONE", or an error
proc qa::klayout {name job folder} {
    set python [qa::python]
    set script [file join $qa::root qa klayout $name.py]
    set errors [file join $folder $name.err]
    set printed [file join $folder $name.out]
    set failed [catch {exec $python $script $job 2> $errors} output options]
    set stderr [expr {[file readable $errors] ? [string trim [qa::slurp $errors]] : ""}]
    set handle [open $printed w]
    puts $handle $output
    close $handle
    if {$failed} {
        set tail [join [lrange [split $stderr \n] end-10 end] \n]
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            error "$name.py ended with exit code [lindex [dict get $options -errorcode] 2] (job in $job):\n$tail"
        }
        error "$name.py could not be run by $python: $output $tail"
    }
    set lines [split [string trimright $output \n] \n]
    if {[lindex $lines end] ne "QA KLAYOUT DONE"} {
        error "$name.py did not print QA KLAYOUT DONE last (output in $printed)"
    }
    return [lrange $lines 0 end-1]
}
