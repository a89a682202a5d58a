# Liberty reader: a file as nested groups, attributes and tables

namespace eval liberty_read {}

# A library as a group: a dict of type, names (its arguments), file, line and items. Each item is a list {kind
# name value line}, of kind simple (value a string), complex (value the list of its arguments) or group (value
# a group). Quotes are taken off strings, and a backslash that ends a line joins it to the next.
proc liberty_read::read {path} {
    if {![file readable $path]} {
        error "$path is not there, so no Liberty can be read from it"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set items [liberty_read::parse $text $path]
    lassign [lindex $items 0] kind word library
    if {[llength $items] != 1 || $kind ne "group" || $word ne "library"} {
        error "$path: a Liberty file must hold one library group and nothing else, and this one holds [llength $items] statements at its top"
    }
    return $library
}

# The statements of a text, as items. Fails with the file and line of anything it cannot parse. Ends of strings
# and argument lists are found with string first, and regular expressions are matched over a few characters
# only: one expression with captures over a whole statement made the kit's 13 MB library take four times as
# long, because Tcl's engine is slow at placing captures in a long match.
proc liberty_read::parse {text path} {
    set position 0
    set line 1
    set depth 0
    set items(0) {}
    set length [string length $text]
    while 1 {
        set start [liberty_read::skip $text $position $path $line]
        incr line [liberty_read::newlines $text $position $start]
        set position $start
        if {$position >= $length} {
            break
        }

        # a group's end
        if {[string index $text $position] eq "\}"} {
            if {$depth == 0} {
                error "$path:$line: a closing brace with no group open"
            }
            set group [dict create type $types($depth) names $names($depth) file $path line $lines($depth) items $items($depth)]
            unset items($depth)
            incr depth -1
            lappend items($depth) [list group [dict get $group type] $group [dict get $group line]]
            incr position
            continue
        }

        if {![regexp -start $position -indices {\A[A-Za-z_][A-Za-z0-9_.\-]*[ \t]*[(:]} $text head]} {
            liberty_read::unparsed $text $position $path $line
        }
        set end [lindex $head 1]
        set word [string trimright [string range $text $position [expr {$end - 1}]]]

        if {[string index $text $end] eq "("} {
            # group or complex attribute
            set close [liberty_read::closing $text [expr {$end + 1}] $path $line]
            set arguments [liberty_read::arguments [string range $text [expr {$end + 1}] [expr {$close - 1}]] $path $line]
            regexp -start [expr {$close + 1}] -indices {\A\s*} $text after
            set next [expr {[lindex $after 1] + 1}]
            if {[string index $text $next] eq "\{"} {
                incr depth
                set types($depth) $word
                set names($depth) $arguments
                set lines($depth) $line
                set items($depth) {}
                set end [expr {$next + 1}]
            } else {
                lappend items($depth) [list complex $word $arguments $line]
                set end [liberty_read::statement_end $text [expr {$close + 1}] $path $line]
            }
        } else {
            # simple attribute
            regexp -start [expr {$end + 1}] -indices {\A[ \t]*} $text after
            set from [expr {[lindex $after 1] + 1}]
            if {[string index $text $from] eq "\""} {
                set to [liberty_read::string_end $text $from $path $line]
            } else {
                regexp -start $from -indices {\A[^;\n"\{\}]*} $text value
                set to [lindex $value 1]
            }
            set value [string trim [string range $text $from $to]]
            if {$value eq ""} {
                liberty_read::unparsed $text $position $path $line
            }
            set value [liberty_read::unquote $value]
            lappend items($depth) [list simple $word $value $line]
            set end [liberty_read::statement_end $text [expr {$to + 1}] $path $line]
        }
        incr line [liberty_read::newlines $text $position $end]
        set position $end
    }
    if {$depth > 0} {
        error "$path:$lines($depth): the group $types($depth) ([join $names($depth) {, }]) opened here is not closed at the end of the file"
    }
    return $items(0)
}

proc liberty_read::unparsed {text position path line} {
    set rest [string range $text $position [expr {$position + 200}]]
    error "$path:$line: an unparsed statement: [string trim [lindex [split $rest \n] 0]]"
}

# After an attribute: a semicolon, or the end of the line, a closing brace or a comment. Returns the position
# after the statement.
proc liberty_read::statement_end {text position path line} {
    regexp -start $position -indices {\A[ \t]*} $text after
    set next [expr {[lindex $after 1] + 1}]
    set character [string index $text $next]
    if {$character eq ";"} {
        return [expr {$next + 1}]
    }
    if {$character in [list \n \r \} ""] || [string range $text $next [expr {$next + 1}]] eq "/*"} {
        return $next
    }
    error "$path:$line: '$character' where an attribute should end: [string trim [lindex [split [string range $text $next [expr {$next + 100}]] \n] 0]]"
}

# the position of the closing quote of the string that opens at position
proc liberty_read::string_end {text position path line} {
    set at [expr {$position + 1}]
    while 1 {
        set quote [string first \" $text $at]
        if {$quote < 0} {
            error "$path:$line: a string that is never closed"
        }
        # a quote after an odd number of backslashes is part of the string
        set backslashes 0
        while {[string index $text [expr {$quote - $backslashes - 1}]] eq "\\"} {
            incr backslashes
        }
        if {$backslashes % 2 == 0} {
            return $quote
        }
        set at [expr {$quote + 1}]
    }
}

# the position of the parenthesis that closes an argument list starting at position
proc liberty_read::closing {text position path line} {
    set at $position
    while 1 {
        set close [string first ) $text $at]
        set quote [string first \" $text $at]
        if {$close < 0} {
            error "$path:$line: an argument list that is never closed"
        }
        if {$quote < 0 || $close < $quote} {
            set open [string first ( $text $at]
            if {$open >= 0 && $open < $close} {
                error "$path:$line: a parenthesis inside an argument list, outside quotes"
            }
            return $close
        }
        set at [expr {[liberty_read::string_end $text $quote $path $line] + 1}]
    }
}

# The position after the blanks, comments and line continuations from position on.
proc liberty_read::skip {text position path line} {
    set from $position
    while 1 {
        regexp -start $position -indices {\A\s*} $text blank
        set position [expr {[lindex $blank 1] + 1}]
        switch -- [string index $text $position] {
            / {
                if {[string index $text $position+1] ne "*"} {
                    return $position
                }
                set end [string first */ $text $position+2]
                if {$end < 0} {
                    error "$path:[expr {$line + [liberty_read::newlines $text $from $position]}]: a comment that is never closed"
                }
                set position [expr {$end + 2}]
            }
            \\ {
                if {![regexp -start $position -indices {\A\\[ \t]*\r?\n} $text continued]} {
                    return $position
                }
                set position [expr {[lindex $continued 1] + 1}]
            }
            default {
                return $position
            }
        }
    }
}

proc liberty_read::newlines {text from to} {
    if {$to <= $from} {
        return 0
    }
    set piece [string range $text $from [expr {$to - 1}]]
    return [expr {[string length $piece] - [string length [string map {\n ""} $piece]]}]
}

proc liberty_read::unquote {value} {
    regsub -all {\\[ \t]*\r?\n} $value "" value
    if {[string index $value 0] eq "\"" && [string index $value end] eq "\"" && [string length $value] >= 2} {
        return [string map {\\\" \"} [string range $value 1 end-1]]
    }
    return $value
}

# The arguments of a group or complex attribute, split at the commas outside quotes: "a, b", c is two.
proc liberty_read::arguments {text path line} {
    regsub -all {\\[ \t]*\r?\n} $text "" text
    if {[string trim $text] eq ""} {
        return {}
    }
    if {[string first \" $text] < 0} {
        return [lmap word [split $text ,] {string trim $word}]
    }

    # Split at the quotes: the pieces alternate outside and inside. An escaped quote is held aside meanwhile.
    set pieces [split [string map [list \\\" \uFFFF] $text] \"]
    if {[llength $pieces] % 2 == 0} {
        error "$path:$line: an argument list with a string that is never closed: ($text)"
    }
    set arguments {}
    set current ""
    set quoted 0
    set index 0
    foreach piece $pieces {
        if {$index % 2} {
            if {[string trim $current] ne "" || $quoted} {
                error "$path:$line: a string joined to another argument: ($text)"
            }
            set current [string map [list \uFFFF \"] $piece]
            set quoted 1
        } else {
            set first 1
            foreach part [split $piece ,] {
                if {!$first} {
                    lappend arguments [liberty_read::argument $current $quoted]
                    set current ""
                    set quoted 0
                }
                set first 0
                if {[string trim $part] ne ""} {
                    if {$quoted} {
                        error "$path:$line: a string joined to another argument: ($text)"
                    }
                    append current $part
                }
            }
        }
        incr index
    }
    lappend arguments [liberty_read::argument $current $quoted]
    return $arguments
}

# a quoted argument as it stands, a bare one trimmed
proc liberty_read::argument {text quoted} {
    if {$quoted} {
        return $text
    }
    return [string trim $text]
}

# where an item or group stands, for messages
proc liberty_read::where {group {line ""}} {
    if {$line eq ""} {
        set line [dict get $group line]
    }
    return "[dict get $group file]:$line"
}

proc liberty_read::label {group} {
    return "[dict get $group type] ([join [dict get $group names] {, }])"
}

# every subgroup of one type, or of one type and name
proc liberty_read::groups {group type args} {
    set found {}
    foreach item [dict get $group items] {
        lassign $item kind word value
        if {$kind eq "group" && $word eq $type && ([llength $args] == 0 || [dict get $value names] eq $args)} {
            lappend found $value
        }
    }
    return $found
}

# exactly one subgroup of this type and name
proc liberty_read::group {group type args} {
    set found [liberty_read::groups $group $type {*}$args]
    set what [string trim "$type [join $args {, }]"]
    if {[llength $found] == 0} {
        error "[liberty_read::where $group]: [liberty_read::label $group] has no $what"
    }
    if {[llength $found] > 1} {
        error "[liberty_read::where $group]: [liberty_read::label $group] has [llength $found] of $what"
    }
    return [lindex $found 0]
}

# the cell group of a library that holds that cell alone, as the characteriser writes them
proc liberty_read::only_cell {library cell path} {
    set cells [liberty_read::groups $library cell]
    if {[llength $cells] != 1 || [dict get [lindex $cells 0] names] ne [list $cell]} {
        error "$path holds the cells [join [lmap group $cells {dict get $group names}] {, }], not $cell alone"
    }
    return [lindex $cells 0]
}

# how many items of a kind and name the group holds
proc liberty_read::count {group kind name} {
    set count 0
    foreach item [dict get $group items] {
        if {[lindex $item 0] eq $kind && [lindex $item 1] eq $name} {
            incr count
        }
    }
    return $count
}

# the value of a simple attribute that the group holds once
proc liberty_read::simple {group name} {
    set found {}
    foreach item [dict get $group items] {
        lassign $item kind word value line
        if {$kind eq "simple" && $word eq $name} {
            lappend found $value $line
        }
    }
    if {[llength $found] == 0} {
        error "[liberty_read::where $group]: [liberty_read::label $group] has no $name"
    }
    if {[llength $found] > 2} {
        error "[liberty_read::where $group [lindex $found 3]]: [liberty_read::label $group] has $name more than once"
    }
    return [lindex $found 0]
}

# a simple attribute that must be a number
proc liberty_read::number {group name} {
    set value [liberty_read::simple $group $name]
    if {![liberty_read::is_number $value]} {
        error "[liberty_read::where $group]: $name of [liberty_read::label $group] is '$value', not a number"
    }
    return $value
}

# the arguments of a complex attribute that the group holds once
proc liberty_read::complex {group name} {
    set found {}
    foreach item [dict get $group items] {
        lassign $item kind word value line
        if {$kind eq "complex" && $word eq $name} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "[liberty_read::where $group]: [liberty_read::label $group] has $name [llength $found] times, not once"
    }
    return [lindex $found 0]
}

proc liberty_read::is_number {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value] && ![string match -nocase *inf* $value]}]
}

# a comma-separated list of numbers
proc liberty_read::numbers {text where} {
    set numbers {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![liberty_read::is_number $word]} {
            error "$where: '$word' in \"$text\" is not a number"
        }
        lappend numbers $word
    }
    return $numbers
}

# A table group as {index_1 index_2 rows}: rows follow index_1 and each row follows index_2. A table with one
# index has one row.
proc liberty_read::table {group} {
    set where [liberty_read::where $group]
    set label [liberty_read::label $group]
    set first [liberty_read::complex $group index_1]
    if {[llength $first] != 1} {
        error "$where: index_1 of $label is not one quoted list"
    }
    set first [liberty_read::numbers [lindex $first 0] $where]
    set second {}
    if {[liberty_read::count $group complex index_2]} {
        set second [liberty_read::complex $group index_2]
        if {[llength $second] != 1} {
            error "$where: index_2 of $label is not one quoted list"
        }
        set second [liberty_read::numbers [lindex $second 0] $where]
    }
    set rows [lmap text [liberty_read::complex $group values] {liberty_read::numbers $text $where}]
    if {[llength $second]} {
        if {[llength $rows] != [llength $first]} {
            error "$where: $label has [llength $rows] rows of values for [llength $first] points of index_1"
        }
        foreach row $rows {
            if {[llength $row] != [llength $second]} {
                error "$where: $label has a row of [llength $row] values for [llength $second] points of index_2"
            }
        }
    } elseif {[llength $rows] != 1 || [llength [lindex $rows 0]] != [llength $first]} {
        error "$where: $label does not hold one value for each of the [llength $first] points of index_1"
    }
    return [list $first $second $rows]
}

# A table's value at point (i, j), counted from 0, with the slew and load it stands for: {value slew load}.
proc liberty_read::point {group i j} {
    lassign [liberty_read::table $group] slews loads rows
    if {$i >= [llength $slews] || $j >= [llength $loads]} {
        error "[liberty_read::where $group]: [liberty_read::label $group] has no point ($i, $j)"
    }
    return [list [lindex $rows $i $j] [lindex $slews $i] [lindex $loads $j]]
}

# Checks that a library's times are in ns and its loads in pF.
proc liberty_read::check_units {library path} {
    set time [liberty_read::simple $library time_unit]
    if {$time ne "1ns"} {
        error "$path: time_unit is $time, not 1ns"
    }
    set load [liberty_read::complex $library capacitive_load_unit]
    if {[llength $load] != 2 || [lindex $load 0] != 1 || [string tolower [lindex $load 1]] ne "pf"} {
        error "$path: capacitive_load_unit is ([join $load {, }]), not (1, pf)"
    }
}

# Checks that a library's tables index the input slew first and the load second, in ns and pF.
proc liberty_read::check_nldm {library path} {
    liberty_read::check_units $library $path
    foreach template [liberty_read::groups $library lu_table_template] {
        set first [liberty_read::simple $template variable_1]
        set second [liberty_read::simple $template variable_2]
        if {$first ne "input_net_transition" || $second ne "total_output_net_capacitance"} {
            error "[liberty_read::where $template]: the template [dict get $template names] indexes $first and $second, not input_net_transition and total_output_net_capacitance"
        }
    }
}

# A Liberty function with the operators of Verilog, spaced: (!(A&B)) is !(A & B). The parentheses around the
# whole are dropped.
proc liberty_read::function_text {function} {
    set tokens {}
    set rest [string trim $function]
    while {$rest ne ""} {
        if {[regexp {^\s+(.*)$} $rest -> rest]} {
            continue
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $rest -> name rest]} {
            lappend tokens $name
        } elseif {[regexp {^([01])(.*)$} $rest -> bit rest]} {
            lappend tokens $bit
        } elseif {[regexp {^([!()&|^*+])(.*)$} $rest -> symbol rest]} {
            lappend tokens [string map {* & + |} $symbol]
        } else {
            error "the function '$function' holds '[string index $rest 0]', which is not translated"
        }
    }
    while {[lindex $tokens 0] eq "(" && [liberty_read::closing_token $tokens 0] == [llength $tokens] - 1} {
        set tokens [lrange $tokens 1 end-1]
    }

    set text ""
    set previous ""
    foreach token $tokens {
        if {$token in {& | ^}} {
            append text " $token "
        } elseif {$previous ne "" && $previous ni {( ! & | ^} && $token ne ")"} {
            error "the function '$function' joins two terms with no operator, which is not translated"
        } else {
            append text $token
        }
        set previous $token
    }
    return $text
}

# the index of the parenthesis that closes the one at index
proc liberty_read::closing_token {tokens index} {
    set depth 0
    for {set i $index} {$i < [llength $tokens]} {incr i} {
        switch -- [lindex $tokens $i] {
            ( { incr depth }
            ) {
                incr depth -1
                if {$depth == 0} {
                    return $i
                }
            }
        }
    }
    error "unbalanced parentheses in [join $tokens]"
}
