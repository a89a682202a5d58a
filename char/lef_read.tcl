# LEF sizes: the MACRO and SITE blocks of a LEF file, read once a run through the QA kit's LEF reader
source [file join [file dirname [info script]] .. qa lef.tcl]

namespace eval lef_read {
    variable parsed [dict create]
}

# {macros sites}, each a dict of name to {width height}, and a macro's with its site's name as a third item
proc lef_read::read {path} {
    variable parsed
    if {![file readable $path]} {
        error "the LEF $path is not there"
    }
    set key [list $path [file mtime $path] [file size $path]]
    if {[dict exists $parsed $key]} {
        return [dict get $parsed $key]
    }
    set library [qa::lef::read $path]

    set macros [dict create]
    dict for {name macro} [dict get $library macros] {
        foreach {part statement} {size SIZE site SITE} {
            if {[dict get $macro $part] eq ""} {
                error "$path:[dict get $macro end]: $name has no $statement"
            }
        }
        dict set macros $name [list {*}[dict get $macro size] [dict get $macro site]]
    }
    set sites [dict create]
    dict for {name site} [dict get $library sites] {
        if {[dict get $site size] eq ""} {
            error "$path:[dict get $site line]: the site $name has no SIZE"
        }
        dict set sites $name [dict get $site size]
    }
    dict set parsed $key [list $macros $sites]
    return [list $macros $sites]
}

# {width height site} of a macro
proc lef_read::macro {path macro} {
    set macros [lindex [lef_read::read $path] 0]
    if {![dict exists $macros $macro]} {
        error "$path has no MACRO $macro"
    }
    return [dict get $macros $macro]
}

# {width height} of a site
proc lef_read::site {path site} {
    set sites [lindex [lef_read::read $path] 1]
    if {![dict exists $sites $site]} {
        error "$path has no SITE $site"
    }
    return [dict get $sites $site]
}

# a width in sites, which must be a whole number
proc lef_read::sites {width site_width} {
    set count [expr {double($width) / $site_width}]
    if {abs($count - round($count)) > 1e-6} {
        error "a width of $width um is [format %.3f $count] sites of $site_width um, not a whole number"
    }
    return [expr {round($count)}]
}

# A cell's size from its LEF and its site's: a dict of width, height, area, site, site_width, site_height and
# sites. The cell must be a whole number of sites wide and one site high.
proc lef_read::size {cell path site_path} {
    lassign [lef_read::macro $path $cell] width height site
    lassign [lef_read::site $site_path $site] site_width site_height
    if {[catch {lef_read::sites $width $site_width} sites]} {
        error "$cell in $path: $sites"
    }
    if {abs($height - $site_height) > 1e-6} {
        error "$cell is $height um high in $path, and its site $site is $site_height um"
    }
    return [dict create width $width height $height area [expr {$width * $height}] site $site \
        site_width $site_width site_height $site_height sites $sites]
}
