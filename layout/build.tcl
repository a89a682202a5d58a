# Magic batch entry: draw the cell named by ZR_CELL from layout/cells/ and exit non-zero on any error
if {[catch {source [file join [file dirname [info script]] cells $env(ZR_CELL).tcl]} message]} {
    puts stderr "ERROR building $env(ZR_CELL): $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
