# unit tests: every tests/test_*.tcl, or those named on the command line
source [file join [file dirname [info script]] harness.tcl]
cd $harness::root
set files [expr {$argc ? $argv : [lsort [glob -nocomplain tests/test_*.tcl]]}]
if {![llength $files]} {
    puts "no test files"
    puts "0 passed, 1 failed"
    exit 1
}
foreach file $files {
    if {[catch {source $file} message]} {
        incr harness::failed
        puts "FAIL  $file: the file did not run to its end: $message"
    }
}
harness::finish
