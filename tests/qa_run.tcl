# runs the QA kit as a child process, for the kit's tests

# Returns {exit_code output}, stderr with stdout. settings are environment variables for the child.
proc qa_run {arguments {settings {}}} {
    global env
    set saved [dict create]
    foreach {key value} $settings {
        if {[info exists env($key)]} {
            dict set saved $key $env($key)
        }
        set env($key) $value
    }
    set failed [catch {exec [info nameofexecutable] qa/qa.tcl {*}$arguments 2>@1} output options]
    foreach {key value} $settings {
        if {[dict exists $saved $key]} {
            set env($key) [dict get $saved $key]
        } else {
            unset env($key)
        }
    }
    set code 0
    if {$failed} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "the kit did not run: $output"
        }
        set code [lindex $status 2]
    }
    return [list $code $output]
}
