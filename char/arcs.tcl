# timing arcs of a function: which side states let a pin switch an output, and in which sense

namespace eval arcs {}

# Each side state (the other inputs' values) in which output follows pin, as {side sense}: sense is positive
# when the output rises with the pin there, else negative.
proc arcs::sensitising {function inputs pin} {
    if {$pin ni $inputs} {
        error "$pin is no input ($inputs)"
    }
    set others [lsearch -all -inline -exact -not $inputs $pin]
    set found {}
    foreach side [cells::states $others] {
        set low [cells::evaluate $function [dict merge $side [dict create $pin 0]]]
        set high [cells::evaluate $function [dict merge $side [dict create $pin 1]]]
        if {$low != $high} {
            lappend found [list $side [expr {$high ? "positive" : "negative"}]]
        }
    }
    return $found
}

# The arcs of a cell: {pin output sense sides}, one for each pin that switches an output in some side state.
# A pin that switches an output in both senses is refused: Liberty would need a non-unate arc, which the
# characteriser does not measure yet.
proc arcs::of {cell inputs} {
    set arcs {}
    dict for {output function} [cells::get $cell outputs] {
        foreach pin $inputs {
            set found [arcs::sensitising $function $inputs $pin]
            if {[llength $found] == 0} {
                continue
            }
            set senses [lsort -unique [lmap item $found {lindex $item 1}]]
            if {[llength $senses] > 1} {
                error "$cell: $pin switches $output in both senses, and non-unate arcs are not characterised"
            }
            lappend arcs [list $pin $output [lindex $senses 0] [lmap item $found {lindex $item 0}]]
        }
    }
    return $arcs
}
