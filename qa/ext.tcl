# Magic's .ext files: each cell's nets, and the nets that an array joins across its cells

namespace eval qa::ext {}

# the quoted words of an .ext line
proc qa::ext::words {line} {
    set words {}
    foreach {whole quoted bare} [regexp -all -inline {"([^"]*)"|(\S+)} $line] {
        lappend words [expr {$quoted ne "" || [string index $whole 0] eq "\"" ? $quoted : $bare}]
    }
    return $words
}

# A cell's nets: a dict of nets (canonical name -> layer type at its first point), alias (every name -> its
# canonical name), substrate (the canonical name of the substrate net, or ""), merges (the joins of the nets of
# the cell's own subcells, as {a b}, where it has subcells) and inside (each name of those joins -> its group)
proc qa::ext::read_cell {path} {
    set text [qa::slurp $path]
    set nets [dict create]
    set substrate ""
    set equivs {}
    set merges {}
    set number 0
    foreach line [split $text \n] {
        incr number
        switch -glob -- $line {
            "node *" - "substrate *" {
                set words [qa::ext::words $line]
                if {[llength $words] < 7} {
                    error "$path:$number: an unparsed [lindex $words 0] line: $line"
                }
                set name [lindex $words 1]
                dict set nets $name [lindex $words 6]
                if {[lindex $words 0] eq "substrate"} {
                    set substrate $name
                }
            }
            "equiv *" {
                set words [qa::ext::words $line]
                if {[llength $words] != 3} {
                    error "$path:$number: an unparsed equiv line: $line"
                }
                lappend equivs [lrange $words 1 2]
            }
            "merge *" {
                set words [qa::ext::words $line]
                if {[llength $words] < 3} {
                    error "$path:$number: an unparsed merge line: $line"
                }
                lappend merges [lrange $words 1 2]
            }
        }
    }
    if {![dict size $nets]} {
        error "$path holds no node: Magic's extraction of the cell gave nothing to judge"
    }
    # an equiv names one net twice, in chains of any length; the name with a node line is the canonical one
    set parent [dict create]
    foreach pair $equivs {
        qa::ext::join parent {*}$pair
    }
    set alias [dict create]
    dict for {name type} $nets {
        dict set alias $name $name
    }
    set canonical [dict create]
    dict for {name unused} $parent {
        set root [qa::ext::root parent $name]
        if {[dict exists $nets $name]} {
            if {[dict exists $canonical $root] && [dict get $canonical $root] ne $name} {
                error "$path: the nets [dict get $canonical $root] and $name are named as one by its equiv lines"
            }
            dict set canonical $root $name
        }
    }
    dict for {name unused} $parent {
        set root [qa::ext::root parent $name]
        if {[dict exists $canonical $root]} {
            dict set alias $name [dict get $canonical $root]
        }
    }
    # the nets that the cell joins through its own subcells: every name of a join -> its group's root
    set parent [dict create]
    foreach merge $merges {
        qa::ext::join parent {*}[lmap name $merge {expr {[dict exists $alias $name] ? [dict get $alias $name] : $name}}]
    }
    set inside [dict create]
    dict for {name unused} $parent {
        dict set inside $name [qa::ext::root parent $name]
    }
    return [dict create nets $nets alias $alias substrate $substrate merges $merges inside $inside]
}

# The class of a cell's net: power (the top rail, the n-well net, or any net on nwell), ground (the bottom
# rail, the p-well net, the substrate or any net on pwell) or signal
proc qa::ext::net_class {cell net template} {
    lassign [dict get $template rails] ground_rail power_rail
    lassign [dict get $template wells] ground_well power_well
    # the net's names: its aliases, and the nets that the cell joins to it through its own subcells, each of a
    # subcell (sub/net) known by its last name
    set group [list $net]
    if {[dict exists $cell inside $net]} {
        set root [dict get $cell inside $net]
        set group [lmap {name other} [dict get $cell inside] {expr {$other eq $root ? $name : [continue]}}]
    }
    set names {}
    set types {}
    foreach member $group {
        lappend names [lindex [split $member /] end]
        dict for {name canonical} [dict get $cell alias] {
            if {$canonical eq $member} {
                lappend names $name
            }
        }
        if {[dict exists $cell nets $member]} {
            lappend types [dict get $cell nets $member]
        }
    }
    set power [expr {$power_rail in $names || $power_well in $names}]
    set ground [expr {$ground_rail in $names || $ground_well in $names}]
    if {$power && $ground} {
        return both
    }
    if {$power || (!$ground && ("nw" in $types || "nwell" in $types))} {
        return power
    }
    if {$ground || [dict get $cell substrate] in $group || "pw" in $types || "pwell" in $types} {
        return ground
    }
    return signal
}

# The joins of an array's .ext: a list of {a b}, each a net of the array, written instance/net for a net of a
# cell and net for one of the array itself
proc qa::ext::read_merges {path} {
    set text [qa::slurp $path]
    set merges {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match "merge *" $line]} {
            set words [qa::ext::words $line]
            if {[llength $words] < 3} {
                error "$path:$number: an unparsed merge line: $line"
            }
            lappend merges [lrange $words 1 2]
        }
    }
    return $merges
}

# union-find over net names
proc qa::ext::root {parent_name net} {
    upvar 1 $parent_name parent
    set path {}
    while {[dict exists $parent $net] && [dict get $parent $net] ne $net} {
        lappend path $net
        set net [dict get $parent $net]
    }
    foreach step $path {
        dict set parent $step $net
    }
    return $net
}

proc qa::ext::join {parent_name a b} {
    upvar 1 $parent_name parent
    foreach net [list $a $b] {
        if {![dict exists $parent $net]} {
            dict set parent $net $net
        }
    }
    set ra [qa::ext::root parent $a]
    set rb [qa::ext::root parent $b]
    if {$ra ne $rb} {
        dict set parent $rb $ra
    }
}

# An array's net of instance/name, with the name made canonical through the cell's aliases
proc qa::ext::canonical {net instances cells} {
    set slash [string first / $net]
    if {$slash < 0} {
        return $net
    }
    set id [string range $net 0 $slash-1]
    set name [string range $net $slash+1 end]
    if {![dict exists $instances $id]} {
        error "the array's extraction names an instance $id that the kit did not place"
    }
    set cell [dict get $cells [dict get $instances $id cell]]
    if {[dict exists $cell alias $name]} {
        set name [dict get $cell alias $name]
    }
    return $id/$name
}

# The nets of an array: a dict from each joined net to its group's root
proc qa::ext::groups {merges instances cells} {
    set parent [dict create]
    foreach merge $merges {
        lassign $merge a b
        qa::ext::join parent [qa::ext::canonical $a $instances $cells] [qa::ext::canonical $b $instances $cells]
    }
    # a cell with subcells joins their nets inside each of its instances
    dict for {id instance} $instances {
        foreach merge [dict get $cells [dict get $instance cell] merges] {
            lassign $merge a b
            qa::ext::join parent [qa::ext::canonical $id/$a $instances $cells] [qa::ext::canonical $id/$b $instances $cells]
        }
    }
    set roots [dict create]
    dict for {net unused} $parent {
        dict set roots $net [qa::ext::root parent $net]
    }
    return $roots
}

# the root of an instance's net, which is the net itself where nothing joins it
proc qa::ext::group_of {roots net} {
    if {[dict exists $roots $net]} {
        return [dict get $roots $net]
    }
    return $net
}

# Rails: in every row each rail is one net through every instance, VPWR and VGND are never one net, and rows
# that share a rail share its net. rows is a list of rows, each a list of instance ids in order. One finding a
# kind (the rail and the two cells where it breaks), with the number of places.
proc qa::ext::rail_findings {rows roots instances cells template} {
    set kinds [dict create]
    set rail_roots {}
    set r 0
    lassign [dict get $template rails] ground power
    foreach row $rows {
        set row_roots [dict create]
        foreach rail [list $ground $power] {
            set previous ""
            set previous_root ""
            foreach id $row {
                set cell_name [dict get $instances $id cell]
                set cell [dict get $cells $cell_name]
                set where "row $r at x = [qa::um [dict get $instances $id x]] um"
                if {![dict exists $cell alias $rail]} {
                    qa::ext::tally kinds $where "$cell_name has no net $rail, so it breaks the rail of every row it stands in"
                    set previous ""
                    continue
                }
                set root [qa::ext::group_of $roots $id/[dict get $cell alias $rail]]
                if {$previous ne "" && $root ne $previous_root} {
                    set before [dict get $instances $previous]
                    qa::ext::tally kinds $where "$rail is not one net: it breaks between [dict get $before cell]\
                        ([dict get $before orient]) and $cell_name ([dict get $instances $id orient])"
                }
                if {![dict exists $row_roots $rail]} {
                    dict set row_roots $rail $root
                }
                set previous $id
                set previous_root $root
            }
        }
        if {[dict exists $row_roots $ground] && [dict exists $row_roots $power]
            && [dict get $row_roots $ground] eq [dict get $row_roots $power]} {
            qa::ext::tally kinds "row $r" "$power and $ground are one net"
        }
        lappend rail_roots $row_roots
        incr r
    }

    # rows 2k and 2k+1 share the top rail, rows 2k+1 and 2k+2 the bottom one
    for {set r 0} {$r < [llength $rail_roots] - 1} {incr r} {
        set shared [expr {$r % 2 ? $ground : $power}]
        set below [lindex $rail_roots $r]
        set above [lindex $rail_roots $r+1]
        if {[dict exists $below $shared] && [dict exists $above $shared]
            && [dict get $below $shared] ne [dict get $above $shared]} {
            set where "rows $r and [expr {$r + 1}]"
            qa::ext::tally kinds $where "two rows share a $shared rail, but their $shared nets are not joined"
        }
    }
    return [qa::ext::tallied $kinds]
}

# counts a finding of a kind, keyed by what was found; the first place is kept
proc qa::ext::tally {kinds_name where what} {
    upvar 1 $kinds_name kinds
    if {![dict exists $kinds $what]} {
        dict set kinds $what [list $where 0]
    }
    dict set kinds $what [list [lindex [dict get $kinds $what] 0] [expr {[lindex [dict get $kinds $what] 1] + 1}]]
}

proc qa::ext::tallied {kinds} {
    set findings {}
    dict for {what value} $kinds {
        lassign $value where count
        lappend findings [list $where "$what ([qa::places $count])"]
    }
    return $findings
}

# Shorts: a group that holds the nets of two or more instances and joins a signal net to any other net, or power
# to ground. One finding a kind of join (the two cells and nets), with the number of places.
proc qa::ext::short_findings {roots instances cells template} {
    set members [dict create]
    dict for {net root} $roots {
        dict lappend members $root $net
    }
    set seen [dict create]
    set order {}
    dict for {root nets} $members {
        # nets that one cell joins itself, through its own subcells, are the cell's own design
        set owners [lsort -unique [lmap net $nets {lindex [split $net /] 0}]]
        if {[llength $owners] < 2} {
            continue
        }
        set signals {}
        set classes [dict create]
        foreach net $nets {
            set class [qa::ext::class_of $net $instances $cells $template]
            dict set classes $class 1
            if {$class in {signal both}} {
                lappend signals $net
            }
        }
        if {[llength $nets] < 2 || (![llength $signals] && !([dict exists $classes power] && [dict exists $classes ground]))} {
            continue
        }
        if {[llength $signals]} {
            set first [lindex $signals 0]
            set other [lindex [lmap net $nets {expr {$net eq $first ? [continue] : $net}}] 0]
        } else {
            set first [lindex [lmap net $nets {expr {[qa::ext::class_of $net $instances $cells $template] eq "power" ? $net : [continue]}}] 0]
            set other [lindex [lmap net $nets {expr {[qa::ext::class_of $net $instances $cells $template] eq "ground" ? $net : [continue]}}] 0]
        }
        set kind [lsort [list [qa::ext::describe $first $instances] [qa::ext::describe $other $instances]]]
        if {![dict exists $seen $kind]} {
            lappend order $kind
            dict set seen $kind [list 0 [qa::ext::place $first $instances]]
        }
        dict set seen $kind [list [expr {[lindex [dict get $seen $kind] 0] + 1}] [lindex [dict get $seen $kind] 1]]
    }
    set findings {}
    foreach kind $order {
        lassign [dict get $seen $kind] count where
        lappend findings [list $where "[lindex $kind 0] is joined to [lindex $kind 1] ([qa::places $count])"]
    }
    return $findings
}

proc qa::ext::class_of {net instances cells template} {
    set slash [string first / $net]
    if {$slash < 0} {
        # a net of the array itself: Magic's substrate
        return ground
    }
    set id [string range $net 0 $slash-1]
    set cell [dict get $cells [dict get $instances $id cell]]
    return [qa::ext::net_class $cell [string range $net $slash+1 end] $template]
}

proc qa::ext::describe {net instances} {
    set slash [string first / $net]
    if {$slash < 0} {
        return "the array's $net"
    }
    set id [string range $net 0 $slash-1]
    return "[dict get $instances $id cell] ([dict get $instances $id orient]) net [string range $net $slash+1 end]"
}

proc qa::ext::place {net instances} {
    set slash [string first / $net]
    if {$slash < 0} {
        return array
    }
    set instance [dict get $instances [string range $net 0 $slash-1]]
    return "row [dict get $instance row] at x = [qa::um [dict get $instance x]] um"
}

