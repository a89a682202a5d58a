# Magic's .mag files: a cell's shapes by Magic type, flattened through its subcells, in nm

namespace eval qa::mag {
    variable cache [dict create]
}

# The shapes of a cell written by Magic into folder, with unit_nm nm to one internal unit: a dict of bbox
# (FIXED_BBOX, or {} where the cell has none), rects (type -> list of {x1 y1 x2 y2}) and labels (list of
# {text type x1 y1 x2 y2}). Subcells are read from the same folder and flattened.
proc qa::mag::read {folder cell unit_nm} {
    variable cache
    set key [list [file normalize $folder] $cell $unit_nm]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    set path [file join $folder $cell.mag]
    if {![file readable $path]} {
        error "Magic wrote no $cell.mag into $folder"
    }
    set handle [open $path]
    set lines [split [::read $handle] \n]
    close $handle

    set section ""
    set rects [dict create]
    set labels {}
    set bbox {}
    set uses {}
    set use ""
    set number 0
    foreach line $lines {
        incr number
        if {$line eq "" || [regexp {^(magic|tech |timestamp |magscale 1 2$)} $line]} {
            if {[regexp {^magscale } $line] && $line ne "magscale 1 2"} {
                error "$path:$number: a magscale other than 1 2 ($line)"
            }
            continue
        }
        if {[regexp {^magscale } $line]} {
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        set fields [split $line]
        switch -glob -- $line {
            "rect *" {
                if {[llength $fields] != 5 || ![qa::mag::integers [lrange $fields 1 4]]} {
                    error "$path:$number: an unparsed rect: $line"
                }
                if {$section in {checkpaint labels properties}} {
                    continue
                }
                if {$section eq ""} {
                    error "$path:$number: a rect outside any layer section"
                }
                dict lappend rects $section [qa::mag::scaled [lrange $fields 1 4] $unit_nm]
            }
            "tri *" {
                error "$path:$number: $cell holds a non-Manhattan shape, which the kit does not read"
            }
            "use *" {
                if {![regexp {^use\s+(\S+)} $line -> use]} {
                    error "$path:$number: an unparsed use: $line"
                }
            }
            "array *" {
                error "$path:$number: $cell holds an arrayed subcell, which the kit does not read"
            }
            "transform *" {
                if {$use eq "" || [llength $fields] != 7 || ![qa::mag::integers [lrange $fields 1 6]]} {
                    error "$path:$number: an unparsed transform: $line"
                }
                lappend uses [list $use [lrange $fields 1 6]]
                set use ""
            }
            "box *" {
            }
            "flabel *" - "rlabel *" {
                # rlabel TYPE [s] x1 y1 x2 y2 rotation text; flabel TYPE s x1 y1 x2 y2 rotation font size ... text
                if {![regexp {^[fr]label\s+(\S+)\s+(?:s\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s.*\s(\S+)$} $line -> type x1 y1 x2 y2 text]} {
                    error "$path:$number: an unparsed label: $line"
                }
                lappend labels [list $text $type {*}[qa::mag::scaled [list $x1 $y1 $x2 $y2] $unit_nm]]
            }
            "port *" {
            }
            "string FIXED_BBOX *" {
                if {[llength $fields] != 6 || ![qa::mag::integers [lrange $fields 2 5]]} {
                    error "$path:$number: an unparsed FIXED_BBOX: $line"
                }
                set bbox [qa::mag::scaled [lrange $fields 2 5] $unit_nm]
            }
            "string *" - "parameters *" {
            }
            default {
                error "$path:$number: an unparsed line: $line"
            }
        }
    }
    if {$section ne "end"} {
        error "$path: the file does not end with << end >>"
    }

    foreach item $uses {
        lassign $item child transform
        set sub [qa::mag::read $folder $child $unit_nm]
        set transform [qa::mag::scaled_transform $transform $unit_nm]
        dict for {type list} [dict get $sub rects] {
            foreach rect $list {
                dict lappend rects $type [qa::mag::transform_rect $transform $rect]
            }
        }
    }
    set result [dict create bbox $bbox rects $rects labels $labels]
    dict set cache $key $result
    return $result
}

proc qa::mag::integers {values} {
    foreach value $values {
        if {![string is integer -strict $value]} {
            return 0
        }
    }
    return 1
}

proc qa::mag::scaled {values unit_nm} {
    return [lmap value $values {expr {$value * $unit_nm}}]
}

# a Magic transform {a b c d e f} (x' = a x + b y + c, y' = d x + e y + f) with its offsets in nm
proc qa::mag::scaled_transform {transform unit_nm} {
    lassign $transform a b c d e f
    return [list $a $b [expr {$c * $unit_nm}] $d $e [expr {$f * $unit_nm}]]
}

proc qa::mag::transform_rect {transform rect} {
    lassign $transform a b c d e f
    lassign $rect x1 y1 x2 y2
    set xa [expr {$a * $x1 + $b * $y1 + $c}]
    set ya [expr {$d * $x1 + $e * $y1 + $f}]
    set xb [expr {$a * $x2 + $b * $y2 + $c}]
    set yb [expr {$d * $x2 + $e * $y2 + $f}]
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

proc qa::mag::transform_point {transform point} {
    lassign $transform a b c d e f
    lassign $point x y
    return [list [expr {$a * $x + $b * $y + $c}] [expr {$d * $x + $e * $y + $f}]]
}
