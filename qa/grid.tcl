# Manufacturing grid: every GDS coordinate in database units and every LEF value on the template's grid

namespace eval qa::grid {}

source [file join [file dirname [info script]] gds.tcl]
source [file join [file dirname [info script]] lef.tcl]

# Findings for every GDS and LEF file: one per GDS structure and layer, and one per LEF line.
proc qa::grid::check {template gds_paths lef_paths} {
    if {![dict exists $template grid]} {
        error "the template gives no grid"
    }
    if {![llength $gds_paths] && ![llength $lef_paths]} {
        error "the grid check was given no GDS and no LEF"
    }
    set grid [dict get $template grid]
    if {![string is double -strict $grid] || $grid <= 0} {
        error "the template's grid '$grid' is not a positive number of um"
    }
    set findings {}
    foreach path $gds_paths {
        lappend findings {*}[qa::grid::gds $path $grid]
    }
    foreach path $lef_paths {
        lappend findings {*}[qa::grid::lef $path $grid]
    }
    return $findings
}

# "1 vertex", "2 vertices", with any words after the noun
proc qa::grid::count {count singular plural {after ""}} {
    return "$count [expr {$count == 1 ? $singular : $plural}]$after"
}

proc qa::grid::um {dbu dbu_um} {
    return [format %.10g [expr {$dbu * $dbu_um}]]
}

# one GDS file, its elements as written (no flattening)
proc qa::grid::gds {path grid} {
    set library [qa::gds::read $path]
    if {![dict size [dict get $library structures]]} {
        error "the GDS $path holds no structure, so there is nothing to check"
    }
    set dbu_um [dict get $library dbu_um]
    set ratio [expr {$grid / $dbu_um}]
    set step [expr {round($ratio)}]
    if {$step < 1 || abs($ratio - $step) > 1e-6 * $ratio} {
        error "$path: the grid of $grid um is [format %.6g $ratio] database units of $dbu_um um, not a whole number"
    }

    set findings {}
    dict for {structure elements} [dict get $library structures] {
        # per group (a layer, or the references): off-grid points, and odd widths or placements
        set points [dict create]
        set others [dict create]
        foreach element $elements {
            set kind [dict get $element kind]
            set xy [dict get $element xy]
            if {$kind in {sref aref}} {
                set group references
            } else {
                set group "layer [dict get $element layer]/[dict get $element datatype]"
            }
            # a boundary's or box's closing point repeats its first
            if {$kind in {boundary box} && [lrange $xy 0 1] eq [lrange $xy end-1 end]} {
                set xy [lrange $xy 0 end-2]
            }
            foreach {x y} $xy {
                if {$x % $step || $y % $step} {
                    qa::grid::note points $group [list $x $y]
                }
            }
            switch -- $kind {
                path {
                    qa::grid::path_ends $element $step $dbu_um $group others
                }
                aref {
                    lassign [qa::grid::lattice $element $step] count first
                    if {$count} {
                        qa::grid::note points $group $first "" $count
                    }
                    qa::grid::placement $element others
                }
                sref {
                    qa::grid::placement $element others
                }
            }
        }

        set groups [dict keys $points]
        foreach group [dict keys $others] {
            if {$group ni $groups} {
                lappend groups $group
            }
        }
        foreach group $groups {
            set parts {}
            if {[dict exists $points $group]} {
                lassign [dict get $points $group] count first
                lassign $first x y
                set noun [expr {$group eq "references" ? {{reference point} {reference points}} : {vertex vertices}}]
                lappend parts "[qa::grid::count $count {*}$noun] off the\
                    $grid um grid ($step database units), the first at ([qa::grid::um $x $dbu_um], [qa::grid::um $y $dbu_um]) um"
            }
            if {[dict exists $others $group]} {
                dict for {problem found} [dict get $others $group] {
                    lassign $found count first
                    lappend parts "[qa::grid::count $count {*}$problem], the first $first"
                }
            }
            set where "$structure in [file tail $path]"
            if {$group ne "references"} {
                append where " $group"
            }
            lappend findings [list $where [join $parts "; "]]
        }
    }
    return $findings
}

# counts things found in a group and keeps the first: {count first}
proc qa::grid::note {tally group first {problem ""} {count 1}} {
    upvar 1 $tally counts
    set key [expr {$problem eq "" ? [list $group] : [list $group $problem]}]
    if {[dict exists $counts {*}$key]} {
        lassign [dict get $counts {*}$key] before kept
        dict set counts {*}$key [list [expr {$before + $count}] $kept]
    } else {
        dict set counts {*}$key [list $count $first]
    }
}

# A path's edges lie half its width from its centre line, so a flush or half-width end (types 0 and 2) keeps them
# on the grid only when the width is a multiple of two grid steps. Type 4 ends move by their own extensions, which
# must be on the grid. A round end (type 1) has no vertices to put on the grid, so it is counted too.
proc qa::grid::path_ends {element step dbu_um group tally} {
    upvar 1 $tally others
    set width [expr {[dict exists $element width] ? abs([dict get $element width]) : 0}]
    if {$width % (2 * $step)} {
        qa::grid::note others $group "[qa::grid::um $width $dbu_um] um" {{path width} {path widths} { not a multiple of two grid steps}}
    }
    set type [expr {[dict exists $element pathtype] ? [dict get $element pathtype] : 0}]
    if {$type == 1} {
        qa::grid::note others $group "[qa::grid::um $width $dbu_um] um wide" {path paths { with round ends, which have no vertices on the grid}}
    }
    if {$type == 4} {
        foreach key {bgnextn endextn} {
            if {[dict exists $element $key] && [dict get $element $key] % $step} {
                qa::grid::note others $group "[qa::grid::um [dict get $element $key] $dbu_um] um" {{path end extension} {path end extensions} { off the grid}}
            }
        }
    }
}

# An on-grid placement keeps its structure's shapes on the grid only when it turns by a multiple of 90 degrees
# and scales by a whole number.
proc qa::grid::placement {element tally} {
    upvar 1 $tally others
    if {[dict exists $element angle]} {
        set angle [dict get $element angle]
        if {abs($angle / 90.0 - round($angle / 90.0)) > 1e-9} {
            qa::grid::note others references "by [format %.10g $angle] degrees" {placement placements { turned off a multiple of 90 degrees}}
        }
    }
    if {[dict exists $element mag]} {
        set mag [dict get $element mag]
        if {abs($mag - round($mag)) > 1e-9 || round($mag) < 1} {
            qa::grid::note others references "by [format %.10g $mag]" {placement placements { scaled by other than a whole number}}
        }
    }
}

# The lattice points of an aref that are off the grid, other than its origin (which its XY holds): {count first},
# the count found without visiting every point. Point (i, j) is origin + i * (P1 - origin) / C
# + j * (P2 - origin) / R, so scaled by C R it is an integer, and it is on the grid when that integer is a multiple
# of step C R in x and in y.
proc qa::grid::lattice {element step} {
    lassign [dict get $element xy] x0 y0 x1 y1 x2 y2
    lassign [dict get $element colrow] columns rows
    set scale [expr {$columns * $rows}]
    set modulus [expr {$step * $scale}]

    # residues of the column and row terms, and how many rows give each
    set row_residues [dict create]
    for {set j 0} {$j < $rows} {incr j} {
        set key [list [expr {($j * ($x2 - $x0) * $columns) % $modulus}] [expr {($j * ($y2 - $y0) * $columns) % $modulus}]]
        dict incr row_residues $key
    }
    set off 0
    set first ""
    for {set i 0} {$i < $columns} {incr i} {
        set cx [expr {($x0 * $scale + $i * ($x1 - $x0) * $rows) % $modulus}]
        set cy [expr {($y0 * $scale + $i * ($y1 - $y0) * $rows) % $modulus}]
        set wanted [list [expr {(-$cx) % $modulus}] [expr {(-$cy) % $modulus}]]
        set on [expr {[dict exists $row_residues $wanted] ? [dict get $row_residues $wanted] : 0}]
        if {$on < $rows} {
            incr off [expr {$rows - $on}]
            if {$first eq ""} {
                for {set j 0} {$j < $rows} {incr j} {
                    set key [list [expr {($j * ($x2 - $x0) * $columns) % $modulus}] [expr {($j * ($y2 - $y0) * $columns) % $modulus}]]
                    if {$key ne $wanted} {
                        break
                    }
                }
                set first [list \
                    [expr {$x0 + ($i * ($x1 - $x0) * $rows + $j * ($x2 - $x0) * $columns) / double($scale)}] \
                    [expr {$y0 + ($i * ($y1 - $y0) * $rows + $j * ($y2 - $y0) * $columns) / double($scale)}]]
            }
        }
    }
    # the origin is counted with the XY points
    if {($x0 % $step) || ($y0 % $step)} {
        incr off -1
    }
    return [list $off $first]
}

# one LEF file: each value rounded to 1e-6 um and compared in that unit, so a value with more digits than nm is
# off any grid of whole nm
proc qa::grid::lef {path grid} {
    set grid_nm [expr {round($grid * 1000.0)}]
    if {abs($grid * 1000.0 - $grid_nm) > 1e-9 || $grid_nm < 1} {
        error "the grid of $grid um is not a whole number of nm"
    }
    set modulus [expr {$grid_nm * 1000}]
    set library [qa::lef::read $path]
    if {![llength [dict get $library values]]} {
        error "the LEF $path holds no geometric value, so there is nothing to check"
    }

    # Values are read with scan, because expr takes a whole number with a leading 0 (as 08) for octal.
    set off [dict create]
    foreach found [dict get $library values] {
        lassign $found line keyword value
        scan $value %f number
        if {round($number * 1e6) % $modulus} {
            dict lappend off $line "$keyword $value"
        }
    }
    set findings {}
    dict for {line items} $off {
        lappend findings [list "$path:$line" "[join $items {, }] off the $grid um grid"]
    }
    return $findings
}
