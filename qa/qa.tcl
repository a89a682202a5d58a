# QA kit: tclsh qa/qa.tcl --template T --lef L ... --gds G ... [--report-only] [--out DIR] [--jobs N]
set here [file dirname [info script]]
foreach part {kit gds lef grid mag profiles arrays ext wells pins lefgds regularity checks} {
    source [file join $here $part.tcl]
}

proc usage {message} {
    puts stderr "qa: $message"
    puts stderr $qa::usage
    exit 2
}

set options [dict create template "" lef {} gds {} report_only 0 out "" jobs 1]
for {set i 0} {$i < $argc} {incr i} {
    set word [lindex $argv $i]
    switch -- $word {
        --template - --out - --jobs {
            if {$i + 1 >= $argc} {
                usage "$word needs a value"
            }
            dict set options [string range $word 2 end] [lindex $argv [incr i]]
        }
        --lef - --gds {
            if {$i + 1 >= $argc} {
                usage "$word needs a file"
            }
            dict lappend options [string range $word 2 end] [file normalize [lindex $argv [incr i]]]
        }
        --report-only {
            dict set options report_only 1
        }
        default {
            usage "unknown argument $word"
        }
    }
}
if {[dict get $options template] eq ""} {
    usage "no --template"
}
if {![llength [dict get $options lef]] || ![llength [dict get $options gds]]} {
    usage "at least one --lef and one --gds are needed"
}
if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1} {
    usage "--jobs needs a whole number above 0"
}

exit [qa::main $options]
