# Regularity: the distinct poly pitches and base patterns of a library, reported and never gated

namespace eval qa::regularity {}

# Measures every LEF macro of the inputs (a dict of template, macros and gds, as qa::inputs gives it) with
# qa/klayout/regularity.py in folder. Writes folder/regularity.txt, puts the figures in the report as notes,
# and returns a dict of pitches (nm -> {count cells}), patterns (a list of cell lists), empty (the cells with
# no diff and no poly) and cells (how many were measured).
proc qa::regularity::measure {inputs folder} {
    foreach key {template macros gds} {
        if {![dict exists $inputs $key]} {
            error "the inputs give no $key, so the regularity can't be measured"
        }
    }
    set template [dict get $inputs template]
    foreach key {library kit} {
        if {![dict exists $template $key]} {
            error "the template gives no $key, which the regularity measurement needs"
        }
    }
    set cells [lsort [dict keys [dict get $inputs macros]]]
    if {![llength $cells]} {
        error "the inputs hold no LEF macro, so there is no cell to measure"
    }
    if {![llength [dict get $inputs gds]]} {
        error "the inputs name no GDS file"
    }
    foreach path [dict get $inputs gds] {
        if {![file isfile $path] || ![file readable $path]} {
            error "the GDS $path is not there"
        }
    }
    set lyp [qa::lyp_path [dict get $template kit]]
    qa::python

    # job; a text left by an earlier run goes first, so that a failed run leaves none
    file mkdir $folder
    file delete [file join $folder regularity.txt]
    set job [file normalize [file join $folder regularity.job]]
    set lines [list "# job of qa/regularity.tcl for qa/klayout/regularity.py" "lyp [file normalize $lyp]"]
    foreach path [dict get $inputs gds] {
        lappend lines "gds [file normalize $path]"
    }
    foreach cell $cells {
        lappend lines "cell $cell"
    }
    set handle [open $job w]
    puts $handle [join $lines \n]
    close $handle

    set measured [qa::regularity::run $job $folder $cells]
    set text [qa::regularity::text [dict get $template library] $measured]
    set handle [open [file join $folder regularity.txt] w]
    puts -nonewline $handle $text
    close $handle
    foreach line [qa::regularity::notes $measured [file join $folder regularity.txt]] {
        qa::note regularity $line
    }
    return $measured
}

# Runs the script on a job and reads what it prints into the dict that measure returns. Every cell must be
# measured once and be in one pattern or among the empty ones.
proc qa::regularity::run {job folder cells} {
    set printed [file join $folder regularity.out]
    set lines [qa::klayout regularity $job $folder]
    set seen [dict create]
    set per_cell [dict create]
    set groups [dict create]
    set empty {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^CELL (\S+) ([0-9]+) ([0-9]+)$} $line -> cell diffusions gates]} {
            if {[dict exists $seen $cell] || $cell ni $cells} {
                error "regularity.py measured the cell $cell twice or unasked (line $number of $printed)"
            }
            dict set seen $cell {}
        } elseif {[regexp {^PITCH (\S+) ([1-9][0-9]*(?:\.5)?) ([1-9][0-9]*)$} $line -> cell nm count]} {
            if {![dict exists $seen $cell] || [dict exists $per_cell $nm $cell]} {
                error "regularity.py gave a pitch of the cell $cell out of turn (line $number of $printed)"
            }
            dict set per_cell $nm $cell $count
        } elseif {[regexp {^PATTERN ([1-9][0-9]*) (\S+)$} $line -> group cell]} {
            dict lappend groups $group $cell
        } elseif {[regexp {^EMPTY (\S+)$} $line -> cell]} {
            lappend empty $cell
        } else {
            error "regularity.py printed a line that can't be read (line $number of $printed): $line"
        }
    }
    set placed [concat $empty {*}[dict values $groups]]
    foreach cell $cells {
        if {![dict exists $seen $cell]} {
            error "regularity.py gave no figures for the cell $cell (output in $printed)"
        }
        if {[llength [lsearch -all -exact $placed $cell]] != 1} {
            error "regularity.py put the cell $cell in [llength [lsearch -all -exact $placed $cell]] base patterns (output in $printed)"
        }
    }
    if {[llength $placed] != [llength $cells]} {
        error "regularity.py put a cell that was not asked for in a base pattern (output in $printed)"
    }

    set pitches [dict create]
    foreach nm [lsort -real [dict keys $per_cell]] {
        set count 0
        foreach {cell times} [dict get $per_cell $nm] {
            incr count $times
        }
        dict set pitches $nm [list $count [dict size [dict get $per_cell $nm]]]
    }
    set patterns [lsort -command qa::regularity::larger_first [lmap members [dict values $groups] {lsort $members}]]
    return [dict create pitches $pitches patterns $patterns empty [lsort $empty] cells [llength $cells]]
}

# patterns with more cells first, then by their first cell
proc qa::regularity::larger_first {a b} {
    if {[llength $a] != [llength $b]} {
        return [expr {[llength $b] - [llength $a]}]
    }
    return [string compare [lindex $a 0] [lindex $b 0]]
}

proc qa::regularity::times {count one many} {
    return [expr {$count == 1 ? "1 $one" : "$count $many"}]
}

# the text of regularity.txt, which qa::regularity::read reads back
proc qa::regularity::text {library measured} {
    set lines [list "# generated by qa/regularity.tcl: poly pitches and base patterns of $library" \
        "library $library" "cells [dict get $measured cells]" "pitches [dict size [dict get $measured pitches]]"]
    dict for {nm figures} [dict get $measured pitches] {
        lassign $figures count cells
        lappend lines "pitch $nm nm: [qa::regularity::times $count time times] in [qa::regularity::times $cells cell cells]"
    }
    lappend lines "patterns [llength [dict get $measured patterns]]"
    set number 0
    foreach members [dict get $measured patterns] {
        lappend lines "pattern [incr number]: [qa::regularity::times [llength $members] cell cells]: [join $members]"
    }
    lappend lines "empty [llength [dict get $measured empty]]: [join [dict get $measured empty]]"
    return [join $lines \n]\n
}

# the report's notes: the counts, each pitch, and each pattern that more than one cell shares
proc qa::regularity::notes {measured path} {
    set pitches [dict get $measured pitches]
    set patterns [dict get $measured patterns]
    set empty [dict get $measured empty]
    set lines [list "[qa::regularity::times [dict get $measured cells] cell cells]:\
        [qa::regularity::times [dict size $pitches] {distinct poly pitch} {distinct poly pitches}],\
        [qa::regularity::times [llength $patterns] {distinct base pattern} {distinct base patterns}] and\
        [qa::regularity::times [llength $empty] {cell with no diff and no poly} {cells with no diff and no poly}]\
        (every list in $path)"]
    dict for {nm figures} $pitches {
        lassign $figures count cells
        lappend lines "poly pitch $nm nm: [qa::regularity::times $count time times] in [qa::regularity::times $cells cell cells]"
    }
    set alone 0
    foreach members $patterns {
        if {[llength $members] > 1} {
            lappend lines "one base pattern in [llength $members] cells: [join $members {, }]"
        } else {
            incr alone
        }
    }
    if {$alone} {
        lappend lines "[qa::regularity::times $alone {cell has a base pattern of its own} {cells have a base pattern of their own}]"
    }
    if {[llength $empty]} {
        lappend lines "no diff and no poly: [join $empty {, }]"
    }
    return $lines
}

# Reads a regularity.txt back: a dict of library, cells, pitches (nm -> {count cells}), patterns (how many)
# and empty (how many)
proc qa::regularity::read {path} {
    set lines [split [string trimright [qa::slurp $path] \n] \n]
    if {![string match "# generated by qa/regularity.tcl:*" [lindex $lines 0]]} {
        error "$path:1: not a regularity.txt of qa/regularity.tcl"
    }
    set found [dict create]
    set pitches [dict create]
    set listed 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[regexp {^(library|cells|pitches|patterns) (\S+)$} $line -> key value] && ![dict exists $found $key]
            && ($key eq "library" || [string is digit -strict $value])} {
            dict set found $key $value
        } elseif {[regexp {^pitch ([1-9][0-9]*(?:\.5)?) nm: ([1-9][0-9]*) times? in ([1-9][0-9]*) cells?$} $line -> nm count cells]
                  && ![dict exists $pitches $nm]} {
            dict set pitches $nm [list $count $cells]
        } elseif {[regexp {^pattern ([0-9]+): ([0-9]+) cells?: (.+)$} $line -> index count members]
                  && $index == $listed + 1 && [llength $members] == $count} {
            incr listed
        } elseif {[regexp {^empty ([0-9]+):(.*)$} $line -> count members] && ![dict exists $found empty]
                  && [llength $members] == $count} {
            dict set found empty $count
        } else {
            error "$path:$number: a line that can't be read: $line"
        }
    }
    foreach key {library cells pitches patterns empty} {
        if {![dict exists $found $key]} {
            error "$path gives no '$key' line"
        }
    }
    if {[dict get $found pitches] != [dict size $pitches] || [dict get $found patterns] != $listed} {
        error "$path counts [dict get $found pitches] pitches and [dict get $found patterns] patterns but lists\
            [dict size $pitches] and $listed"
    }
    dict set found pitches $pitches
    return $found
}
