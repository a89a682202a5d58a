# Magic: draw one device of ZR_TYPE at ZR_W by ZR_L into a scratch cell
source [file join [file dirname [info script]] .. layout zr.tcl]

set zr::build [file normalize build]
zr::begin_cell scratch 3
if {[catch {zr::device $env(ZR_TYPE) 0.69 1.19 $env(ZR_W) $env(ZR_L)} message]} {
    puts "REFUSED $message"
} else {
    puts "DRAWN"
}
exit 0
