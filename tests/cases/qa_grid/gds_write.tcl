# a small GDSII writer for the grid tests: structures of elements in the form that qa::gds::read returns

namespace eval gds_write {}

# a GDS real: a 56-bit fraction in [1/16, 1) times 16^(e-64), rounded in the last bit
proc gds_write::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 1 : 0}]
    set value [expr {abs($value)}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set fraction [expr {entier(round($value * 2.0 ** 56))}]
    return [binary format W [expr {($sign << 63) | ($exponent << 56) | $fraction}]]
}

proc gds_write::record {type form {data ""}} {
    return [binary format Sucucu [expr {4 + [string length $data]}] $type $form]$data
}

proc gds_write::text {type value} {
    if {[string length $value] % 2} {
        append value \0
    }
    return [gds_write::record $type 6 $value]
}

proc gds_write::element {element} {
    set kind [dict get $element kind]
    set out [gds_write::record [dict get {boundary 8 path 9 sref 10 aref 11 text 12 node 21 box 45} $kind] 0]
    if {[dict exists $element layer]} {
        append out [gds_write::record 13 2 [binary format S [dict get $element layer]]]
    }
    if {[dict exists $element datatype]} {
        set type [dict get {boundary 14 path 14 text 22 node 42 box 46} $kind]
        append out [gds_write::record $type 2 [binary format S [dict get $element datatype]]]
    }
    if {[dict exists $element pathtype]} {
        append out [gds_write::record 33 2 [binary format S [dict get $element pathtype]]]
    }
    if {[dict exists $element width]} {
        append out [gds_write::record 15 3 [binary format I [dict get $element width]]]
    }
    foreach {key type} {bgnextn 48 endextn 49} {
        if {[dict exists $element $key]} {
            append out [gds_write::record $type 3 [binary format I [dict get $element $key]]]
        }
    }
    if {[dict exists $element sname]} {
        append out [gds_write::text 18 [dict get $element sname]]
    }
    if {[dict exists $element strans] || [dict exists $element mag] || [dict exists $element angle]} {
        set bits [expr {[dict exists $element strans] ? [dict get $element strans] : 0}]
        append out [gds_write::record 26 1 [binary format S $bits]]
        if {[dict exists $element mag]} {
            append out [gds_write::record 27 5 [gds_write::real8 [dict get $element mag]]]
        }
        if {[dict exists $element angle]} {
            append out [gds_write::record 28 5 [gds_write::real8 [dict get $element angle]]]
        }
    }
    if {[dict exists $element colrow]} {
        append out [gds_write::record 19 2 [binary format SS {*}[dict get $element colrow]]]
    }
    set xy [dict get $element xy]
    append out [gds_write::record 16 3 [binary format I[llength $xy] $xy]]
    if {[dict exists $element string]} {
        append out [gds_write::text 25 [dict get $element string]]
    }
    append out [gds_write::record 17 0]
    return $out
}

# The bytes of a library: structures is a list of name and elements, in file order. parts leaves out
# records (units, endlib) to make broken files.
proc gds_write::bytes {structures {dbu_um 0.001} {parts {units endlib}}} {
    set stamp [binary format S12 {126 12 21 11 7 25 126 12 21 11 7 25}]
    set out [gds_write::record 0 2 [binary format S 600]]
    append out [gds_write::record 1 2 $stamp]
    append out [gds_write::text 2 qa_grid]
    if {"units" in $parts} {
        append out [gds_write::record 3 5 [gds_write::real8 $dbu_um][gds_write::real8 [expr {$dbu_um * 1e-6}]]]
    }
    foreach {name elements} $structures {
        append out [gds_write::record 5 2 $stamp]
        append out [gds_write::text 6 $name]
        foreach element $elements {
            append out [gds_write::element $element]
        }
        append out [gds_write::record 7 0]
    }
    if {"endlib" in $parts} {
        append out [gds_write::record 4 0]
    }
    return $out
}

proc gds_write::file {path structures args} {
    set handle [open $path wb]
    puts -nonewline $handle [gds_write::bytes $structures {*}$args]
    close $handle
    return $path
}

# a closed rectangle as a boundary
proc gds_write::rect {layer datatype x1 y1 x2 y2} {
    return [dict create kind boundary layer $layer datatype $datatype xy [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
}
