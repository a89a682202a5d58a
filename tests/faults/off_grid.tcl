# Deliberate test bug: moves one vertex of one drawn shape in a built GDS by one database unit (1 nm), in place,
# so that the shape is off the manufacturing grid. The QA grid check must catch it.
#
# tclsh tests/faults/off_grid.tcl GDS
# It moves the second vertex of the first boundary on a drawing datatype (20) in the structure named as the file,
# or in the first structure that holds one, by +1 in x, and leaves every other byte as it was. The second vertex
# is never the closing point, so the boundary stays closed.

source [file join [file dirname [info script]] .. .. qa gds.tcl]

proc fail {message} {
    puts stderr "off_grid: $message"
    exit 1
}

if {$argc != 1} {
    fail "usage: tclsh tests/faults/off_grid.tcl GDS"
}
set path [lindex $argv 0]
if {[catch {qa::gds::read $path} before]} {
    fail $before
}

# the boundary to move
set structures [dict get $before structures]
set wanted [file rootname [file tail $path]]
set order [dict keys $structures]
if {$wanted in $order} {
    set order [linsert [lsearch -all -inline -not -exact $order $wanted] 0 $wanted]
}
set chosen ""
foreach structure $order {
    set index 0
    foreach element [dict get $structures $structure] {
        if {[dict get $element kind] eq "boundary" && [dict get $element datatype] == 20} {
            set chosen [list $structure $index $element]
            break
        }
        incr index
    }
    if {$chosen ne ""} {
        break
    }
}
if {$chosen eq ""} {
    fail "$path holds no boundary on datatype 20"
}
lassign $chosen structure index element
set x [lindex [dict get $element xy] 2]

# The first XY record of the boundary holds at least its first two points: its header is 4 bytes and the
# second point's x follows the first point's 8 bytes.
set offset [expr {[dict get $element at] + 4 + 8}]
set handle [open $path r+b]
seek $handle $offset
binary scan [read $handle 4] I found
if {$found != $x} {
    close $handle
    fail "$path: byte $offset holds $found, where the reader put the vertex at x = $x"
}
seek $handle $offset
puts -nonewline $handle [binary format I [expr {$x + 1}]]
close $handle

# exactly that one number moved
if {[catch {qa::gds::read $path} after]} {
    fail "the moved file does not read: $after"
}
set moved [lreplace [dict get $element xy] 2 2 [expr {$x + 1}]]
dict set structures $structure [lreplace [dict get $structures $structure] $index $index [dict replace $element xy $moved]]
if {[dict get $after structures] ne $structures} {
    fail "$path: more than the one vertex changed"
}
puts "off_grid: moved vertex 2 of element [expr {$index + 1}], a boundary on layer [dict get $element layer]/20 of $structure in $path\
    from x = $x to [expr {$x + 1}] database units"
