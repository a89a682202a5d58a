# The kit's run: inputs, the arrays, each check, and the report

namespace eval qa {
    # above this many junctions of every ordered pair in N and FN, each pair of edge profiles is placed once instead
    variable exact_limit 5000
    variable checks {grid rows rails wells taps pairs shorts pins lef}
    variable notes {}
}

# Runs every check on a library; returns the exit code: 0 when every check ran and found nothing (or, with
# report_only, when every check ran), 1 when a check found something, 2 when a check could not run.
proc qa::main {options} {
    variable findings {}
    variable failures {}
    variable notes {}
    variable checks
    set times [dict create]
    set started [clock milliseconds]

    if {[catch {qa::inputs $options} inputs]} {
        puts "QA ERROR: $inputs"
        puts $qa::usage
        return 2
    }
    set template [dict get $inputs template]
    set out [dict get $inputs out]
    puts "QA $options"

    qa::timed times grid {
        foreach finding [qa::grid::check $template [dict get $options gds] [dict get $options lef]] {
            qa::finding grid {*}$finding
        }
    }

    set arrays ""
    qa::timed times arrays {
        set arrays [qa::build_arrays $inputs [dict get $options jobs]]
    }
    if {$arrays eq ""} {
        foreach check {rails wells taps pairs shorts} {
            qa::failure $check "the arrays could not be built, so the check could not run"
        }
    } else {
        qa::timed times rails {
            foreach finding [qa::rail_metal_findings $arrays $template] {
                qa::finding rails {*}$finding
            }
            foreach finding [qa::ext::rail_findings [dict get $arrays row_ids] [dict get $arrays roots] \
                                 [dict get $arrays instances] [dict get $arrays nets] $template] {
                qa::finding rails {*}$finding
            }
        }
        qa::timed times shorts {
            foreach finding [qa::ext::short_findings [dict get $arrays roots] [dict get $arrays instances] \
                                 [dict get $arrays nets] $template] {
                qa::finding shorts {*}$finding
            }
        }
        qa::timed times pairs {
            foreach finding [qa::drc_findings $arrays] {
                qa::finding pairs {*}$finding
            }
        }
        qa::timed times wells {
            foreach finding [qa::well_findings $arrays $template] {
                qa::finding wells {*}$finding
            }
        }
        qa::timed times taps {
            lassign [qa::tap_findings $arrays $template] tap_findings worst
            dict set arrays worst_tap $worst
            foreach finding $tap_findings {
                qa::finding taps {*}$finding
            }
        }
    }

    qa::timed times pins {
        foreach finding [qa::pins::check $inputs [file join $out pins]] {
            qa::finding pins {*}$finding
        }
    }

    qa::timed times lef {
        foreach finding [qa::lefgds::check $inputs [file join $out lef]] {
            qa::finding lef {*}$finding
        }
    }

    # reported, never a finding
    qa::timed times regularity {
        qa::regularity::measure $inputs [file join $out regularity]
    }

    qa::timed times rows {
        dict for {cell reason} [dict get $inputs left_out] {
            qa::finding rows $cell "can't stand in a row of the template, so no array holds it: $reason"
        }
        dict for {cell site} [dict get $inputs elsewhere] {
            qa::note rows "$cell stands on $site, a site that the template names as another, and no array holds it"
        }
    }

    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return [qa::report $options $inputs $arrays $times $seconds]
}

# runs body as the check named, timing it; an error in it is a check that could not run
proc qa::timed {times_name check body} {
    upvar 1 $times_name times
    set started [clock milliseconds]
    if {[catch {uplevel 1 $body} message]} {
        qa::failure $check $message
    }
    dict set times $check [expr {([clock milliseconds] - $started) / 1000.0}]
}

# The template, LEF macros and GDS cells, and the library's row cells: a dict of template, out, macros, gds_cells,
# row_cells (cell -> width in sites) and left_out (cell -> reason)
proc qa::inputs {options} {
    set template [qa::read_template [dict get $options template]]
    set out [dict get $options out]
    if {$out eq ""} {
        set out [file join build qa [dict get $template library]]
    }
    set out [file normalize $out]
    qa::clear_out $out

    set macros [dict create]
    set sites [dict create]
    set lef_files {}
    foreach path [dict get $options lef] {
        set lef [qa::lef::read $path]
        lappend lef_files [qa::pins::lef_file $path $lef]
        dict for {name site} [dict get $lef sites] {
            dict set sites $name $site
        }
        dict for {name macro} [dict get $lef macros] {
            if {[dict exists $macros $name]} {
                error "the macro $name is in two LEF files"
            }
            dict set macros $name $macro
        }
    }
    if {![dict size $macros]} {
        error "the LEF files hold no MACRO"
    }
    set gds_cells {}
    foreach path [dict get $options gds] {
        lappend gds_cells {*}[qa::gds::structure_names $path]
    }
    foreach name [lsort [dict keys $macros]] {
        if {$name ni $gds_cells} {
            error "the GDS files hold no cell $name, which the LEF names"
        }
    }

    # row cells: CLASS CORE on the template's site, one row high, in every orientation a row can take
    set site [dict get $template site]
    if {![dict exists $sites $site]} {
        set defined [expr {[dict size $sites] ? "they define [join [lsort [dict keys $sites]] {, }]" : "they define none"}]
        error "the template names the site $site, which none of the LEF files defines ($defined)"
    }
    set row_cells [dict create]
    set left_out [dict create]
    set elsewhere [dict create]
    dict for {name macro} $macros {
        foreach {key statement} {class CLASS site SITE size SIZE} {
            if {[dict get $macro $key] eq ""} {
                error "the LEF macro $name has no $statement"
            }
        }
        lassign [dict get $macro size] width height
        set reason ""
        if {[dict get $macro site] in [dict get $template other_sites]} {
            dict set elsewhere $name [dict get $macro site]
            continue
        }
        if {![string match "CORE*" [dict get $macro class]]} {
            set reason "its class is [dict get $macro class]"
        } elseif {[dict get $macro site] ne $site} {
            set reason "its site is [dict get $macro site], not $site"
        } elseif {[qa::nm $height] != [qa::tnm $template row_height]} {
            set reason "it is $height um high, not one row"
        } elseif {"X" ni [dict get $macro symmetry] || "Y" ni [dict get $macro symmetry]} {
            set reason "its symmetry is [dict get $macro symmetry], so it can't take every orientation of a row"
        } elseif {[qa::nm $width] % [qa::tnm $template site_width]} {
            set reason "it is $width um wide, not a whole number of sites"
        }
        if {$reason eq ""} {
            dict set row_cells $name [expr {[qa::nm $width] / [qa::tnm $template site_width]}]
        } else {
            dict set left_out $name $reason
        }
    }
    foreach cell [list [dict get $template tap_cell] {*}[dict get $template fill_cells]] {
        if {![dict exists $row_cells $cell]} {
            error "the template's cell $cell is not a row cell of the library"
        }
    }
    return [dict create template $template out $out macros $macros gds_cells $gds_cells \
        row_cells $row_cells left_out $left_out elsewhere $elsewhere gds [dict get $options gds] \
        lef [dict get $options lef] lef_files $lef_files jobs [dict get $options jobs] sites $sites]
}

# The kit writes its run into out and marks the folder as its own; it empties a folder only when that mark is
# there, so that a mistyped --out never deletes other files
proc qa::clear_out {out} {
    set mark [file join $out qa.run]
    if {[file exists $out]} {
        if {![file isdirectory $out]} {
            error "--out $out is a file"
        }
        if {[llength [glob -nocomplain -directory $out *]] && ![file exists $mark]} {
            error "--out $out holds files that the kit did not write; name an empty or new folder"
        }
        file delete -force $out
    }
    file mkdir $out
    set handle [open $mark w]
    puts $handle "a run of the QA kit (qa/qa.tcl)"
    close $handle
}

# Builds, checks and extracts the arrays: returns a dict of instances, row_ids, geometries, nets (cell -> its
# nets), roots (the array's joined nets), drc (list of {x1 y1 x2 y2 why} in nm), unit, mode, profiles, wanted,
# lost and rows.
proc qa::build_arrays {inputs jobs} {
    variable exact_limit
    set template [dict get $inputs template]
    set out [dict get $inputs out]
    set row_cells [dict get $inputs row_cells]
    set folder [file join $out cells]

    # every cell as Magic reads it
    set output [qa::magic $folder [file join $qa::root qa magic cells.tcl] $template \
        [list QA_GDS [dict get $inputs gds]]]
    if {![regexp -line {^QA SCALE (\S+)$} $output -> scale]} {
        error "Magic gave no scale"
    }
    set unit [expr {round($scale * 1000.0)}]
    if {$unit < 1 || abs($scale * 1000.0 - $unit) > 1e-3} {
        error "Magic's unit of $scale um is no whole number of nm"
    }
    set geometries [dict create]
    dict for {cell sites} $row_cells {
        set geometry [qa::mag::read $folder $cell $unit]
        set boundary [list 0 0 [expr {$sites * [qa::tnm $template site_width]}] [qa::tnm $template row_height]]
        if {[dict get $geometry bbox] eq ""} {
            dict set geometry bbox $boundary
        } elseif {[dict get $geometry bbox] ne $boundary} {
            error "$cell: its GDS boundary [dict get $geometry bbox] nm is not its LEF SIZE $boundary nm"
        }
        dict set geometries $cell $geometry
    }

    # every cell in N and FN, then the junctions
    set items {}
    foreach cell [lsort [dict keys $row_cells]] {
        lappend items [list $cell N] [list $cell FN]
    }
    set ids ""
    set profiles 0
    set mode exact
    if {[llength $items] ** 2 > $exact_limit} {
        set mode profiles
        set spacing [qa::spacing $geometries $template $out $unit]
        lassign [qa::profiles::classify $geometries $spacing $unit] ids profiles
    }
    set pitch [dict get $template tap_pitch_sites]
    qa::arrays::start $template $row_cells [expr {16 * $pitch}]
    qa::arrays::pitch_rows $template $row_cells
    qa::arrays::place_all $items
    lassign [qa::arrays::cover $items $ids] wanted lost
    set rows [qa::arrays::finish 1]
    set instances [qa::arrays::instances $rows $row_cells $template]
    set row_ids {}
    foreach row $rows {
        lappend row_ids {}
    }
    dict for {id instance} $instances {
        lset row_ids [dict get $instance row] end+1 $id
    }

    set top qa_array
    qa::arrays::write_mag [file join $folder $top.mag] $top $instances $geometries [dict get $template kit] $unit
    set drc [qa::run_array $folder $top $template $unit $instances $row_ids $geometries $jobs]

    set extracted [file join $out extract]
    set nets [dict create]
    dict for {cell sites} $row_cells {
        dict set nets $cell [qa::ext::read_cell [file join $extracted $cell.ext]]
    }
    set merges [qa::ext::read_merges [file join $extracted $top.ext]]
    set roots [qa::ext::groups $merges $instances $nets]

    return [dict create instances $instances row_ids $row_ids geometries $geometries nets $nets roots $roots \
        drc $drc unit $unit mode $mode profiles $profiles wanted $wanted lost $lost rows $rows folder $folder \
        height [qa::tnm $template row_height]]
}

# The least spacing between each two Magic types of the library's cells, in nm, as Magic's DRC rules give it,
# the same either way round
proc qa::spacing {geometries template out unit} {
    set types {}
    dict for {cell geometry} $geometries {
        lappend types {*}[dict keys [dict get $geometry rects]]
    }
    set types [lsort -unique $types]
    set output [qa::magic [file join $out spacing] [file join $qa::root qa magic spacing.tcl] $template [list QA_TYPES $types]]
    set spacing [dict create]
    foreach line [split $output \n] {
        if {![string match "QA SPACING *" $line]} {
            continue
        }
        set fields [lrange [split $line] 2 end]
        if {[llength $fields] != 3 || ![string is integer -strict [lindex $fields 2]]} {
            error "an unparsed spacing line from Magic: $line"
        }
        dict set spacing [lrange $fields 0 1] [expr {[lindex $fields 2] * $unit}]
    }
    if {[dict size $spacing] != [llength $types] ** 2} {
        error "Magic gave [dict size $spacing] spacings for [llength $types] types"
    }
    # Magic answers for a rule's first type only (ndiff to polycont, not polycont to ndiff), so each pair takes
    # the larger of its two orders
    dict for {pair distance} $spacing {
        lassign $pair first second
        dict set spacing $pair [expr {max($distance, [dict get $spacing [list $second $first]])}]
    }
    return $spacing
}

# Extraction of the array in the folder of its cells, and its DRC in jobs runs side by side, each on a band of
# rows with one row more (where the bands meet, so that the rail they share is checked). Returns the DRC errors
# as {x1 y1 x2 y2 why} in nm, an error found by two runs counted once.
proc qa::run_array {folder top template unit instances row_ids geometries jobs} {
    set array [file join $folder ..]
    set runs {}
    lappend runs [qa::magic_start [file join $array extract] [file join $qa::root qa magic array.tcl] $template \
        [list QA_CELLS $folder QA_TOP $top QA_DRC 0 QA_EXTRACT 1]]

    set count [llength $row_ids]
    set jobs [expr {max(1, min($jobs, $count))}]
    set band [expr {($count + $jobs - 1) / $jobs}]
    set drc_runs {}
    for {set first 0} {$first < $count} {incr first $band} {
        set last [expr {min($first + $band, $count - 1)}]
        set part [dict create]
        foreach ids [lrange $row_ids $first $last] {
            foreach id $ids {
                dict set part $id [dict get $instances $id]
            }
        }
        set worker [file join $array drc_$first]
        file mkdir $worker
        qa::arrays::write_mag [file join $worker drc_$first.mag] drc_$first $part $geometries [dict get $template kit] $unit
        lappend drc_runs [list $worker [qa::magic_start $worker [file join $qa::root qa magic array.tcl] $template \
            [list QA_CELLS $folder QA_TOP drc_$first QA_DRC 1 QA_EXTRACT 0]]]
    }

    set output [qa::magic_finish [lindex $runs 0]]
    if {![regexp -line {^QA EXTRACTED$} $output]} {
        error "Magic's extraction did not finish"
    }
    set errors [dict create]
    foreach run $drc_runs {
        lassign $run worker handle
        set output [qa::magic_finish $handle]
        if {![regexp -line {^QA DRC (\d+)$} $output -> found]} {
            error "Magic's DRC in [file tail $worker] gave no count"
        }
        foreach error [qa::read_drc [file join $worker drc.txt] $found $unit] {
            dict set errors $error 1
        }
    }
    return [dict keys $errors]
}

# Magic's DRC errors, "x1 y1 x2 y2 | why" in its units, as {x1 y1 x2 y2 why} in nm; count is what Magic said
proc qa::read_drc {path count unit} {
    set errors {}
    set number 0
    foreach line [split [string trimright [qa::slurp $path] \n] \n] {
        incr number
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(-?\d+) (-?\d+) (-?\d+) (-?\d+) \| (.+)$} $line -> x1 y1 x2 y2 why]} {
            error "$path:$number: an unparsed DRC line: $line"
        }
        lappend errors [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}] $why]
    }
    if {[llength $errors] != $count} {
        error "$path holds [llength $errors] DRC errors, and Magic counted $count"
    }
    return $errors
}

# the instances of a row whose boundary meets the box {x1 y1 x2 y2} (nm), touching included
proc qa::instances_at {arrays box} {
    lassign $box x1 y1 x2 y2
    set instances [dict get $arrays instances]
    set found {}
    foreach ids [dict get $arrays row_ids] {
        if {![llength $ids]} {
            continue
        }
        set first [dict get $instances [lindex $ids 0]]
        set bottom [dict get $first y]
        set top [expr {$bottom + [dict get $arrays height]}]
        if {$y2 < $bottom || $y1 > $top} {
            continue
        }
        foreach id $ids {
            set instance [dict get $instances $id]
            set left [dict get $instance x]
            set right [expr {$left + [dict get $instance width]}]
            if {$right >= $x1 && $left <= $x2} {
                lappend found $id
            }
        }
    }
    return $found
}

# DRC errors of the arrays, one finding for each rule and set of cells met, with the number of places
proc qa::drc_findings {arrays} {
    set instances [dict get $arrays instances]
    set kinds [dict create]
    foreach error [dict get $arrays drc] {
        lassign $error x1 y1 x2 y2 why
        set cells {}
        foreach id [qa::instances_at $arrays [list $x1 $y1 $x2 $y2]] {
            lappend cells "[dict get $instances $id cell] ([dict get $instances $id orient])"
        }
        set cells [lsort $cells]
        set key [list $why $cells]
        if {![dict exists $kinds $key]} {
            dict set kinds $key [list 0 "x = [qa::um $x1] um, y = [qa::um $y1] um"]
        }
        dict set kinds $key [list [expr {[lindex [dict get $kinds $key] 0] + 1}] [lindex [dict get $kinds $key] 1]]
    }
    set findings {}
    dict for {key value} $kinds {
        lassign $key why cells
        lassign $value count where
        if {[llength $cells] > 1} {
            set what "$why where [join $cells { meets }]"
        } elseif {[llength $cells] == 1} {
            set what "$why inside [lindex $cells 0]"
        } else {
            set what "$why outside every cell"
        }
        lappend findings [list $where "$what ([expr {$count == 1 ? "1 error box" : "$count error boxes"}])"]
    }
    return $findings
}

# an instance's shapes of a Magic type, in the array's nm
proc qa::placed_rects {arrays id type} {
    set instance [dict get $arrays instances $id]
    set geometry [dict get $arrays geometries [dict get $instance cell]]
    if {![dict exists $geometry rects $type]} {
        return {}
    }
    set transform [qa::arrays::transform [dict get $geometry bbox] [dict get $instance orient] \
        [dict get $instance x] [dict get $instance y] 1]
    return [lmap rect [dict get $geometry rects $type] {qa::mag::transform_rect $transform $rect}]
}

# a row's extent {x1 x2} and its n-well and p-well bands {y1 y2}, in nm
proc qa::row_bands {arrays template r} {
    set ids [lindex [dict get $arrays row_ids] $r]
    set instances [dict get $arrays instances]
    set first [dict get $instances [lindex $ids 0]]
    set last [dict get $instances [lindex $ids end]]
    set y [dict get $first y]
    set height [dict get $arrays height]
    lassign [dict get $template nwell] bottom top
    set bottom [qa::nm $bottom]
    set top [expr {min([qa::nm $top], $height)}]
    if {$r % 2} {
        set nwell [list [expr {$y + $height - $top}] [expr {$y + $height - $bottom}]]
        set pwell [list [expr {$y + $height - $bottom}] [expr {$y + $height}]]
    } else {
        set nwell [list [expr {$y + $bottom}] [expr {$y + $top}]]
        set pwell [list $y [expr {$y + $bottom}]]
    }
    set extent [list [dict get $first x] [expr {[dict get $last x] + [dict get $last width]}]]
    return [list $extent $nwell $pwell]
}

# N-well gaps: the template's n-well band of every row, which each cell and its neighbours must cover whole. A gap
# that meets the side of a cell is a finding; one inside a cell, clear of its sides, is a notch of that cell
# alone, which abutment can't open or close, and is noted.
proc qa::well_findings {arrays template} {
    set instances [dict get $arrays instances]
    set row_ids [dict get $arrays row_ids]
    set kinds [dict create]
    set notches [dict create]
    for {set r 0} {$r < [llength $row_ids]} {incr r} {
        lassign [qa::row_bands $arrays $template $r] extent band
        set rects {}
        foreach near [list [expr {$r - 1}] $r [expr {$r + 1}]] {
            if {$near < 0 || $near >= [llength $row_ids]} {
                continue
            }
            foreach id [lindex $row_ids $near] {
                lappend rects {*}[qa::placed_rects $arrays $id nwell]
            }
        }
        foreach gap [qa::wells::uncovered [list [lindex $extent 0] [lindex $band 0] [lindex $extent 1] [lindex $band 1]] $rects] {
            lassign $gap x1 y1 x2 y2
            set at_side 0
            set cells {}
            foreach id [lindex $row_ids $r] {
                set left [dict get $instances $id x]
                set right [expr {$left + [dict get $instances $id width]}]
                if {$right < $x1 || $left > $x2} {
                    continue
                }
                lappend cells "[dict get $instances $id cell] ([dict get $instances $id orient])"
                if {($left >= $x1 && $left <= $x2) || ($right >= $x1 && $right <= $x2)} {
                    set at_side 1
                }
            }
            set key [list [lsort $cells] [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
            if {$at_side} {
                qa::count kinds $key "row $r at x = [qa::um $x1] um"
            } else {
                qa::count notches $key "row $r at x = [qa::um $x1] um"
            }
        }
    }
    dict for {key value} $notches {
        lassign $key cells width height
        lassign $value count where
        qa::note wells "$where: an n-well notch [qa::um $width] um wide and [qa::um $height] um high inside\
            [join $cells { and }], clear of its sides ([qa::places $count])"
    }
    set findings {}
    dict for {key value} $kinds {
        lassign $key cells width height
        lassign $value count where
        lappend findings [list $where "an n-well gap [qa::um $width] um wide and [qa::um $height] um high\
            at [join $cells { and }] ([qa::places $count])"]
    }
    return $findings
}

# counts one more place of a kind, keeping the first: kinds holds key -> {count where}
proc qa::count {kinds_name key where} {
    upvar 1 $kinds_name kinds
    if {![dict exists $kinds $key]} {
        dict set kinds $key [list 0 $where]
    }
    dict set kinds $key [list [expr {[lindex [dict get $kinds $key] 0] + 1}] [lindex [dict get $kinds $key] 1]]
}

# Rail metal: the template's rail band along both edges of every row, which the rail layer of the row's own cells
# must cover whole. Extracted nets can't show a cut rail, because Magic joins a tap's rail to the well or
# substrate under it, and those join from cell to cell; and the facing row's rail would hide a cut in a shared
# one.
proc qa::rail_metal_findings {arrays template} {
    set instances [dict get $arrays instances]
    set row_ids [dict get $arrays row_ids]
    set height [dict get $arrays height]
    set half [expr {[qa::tnm $template rail_width] / 2}]
    set types [dict get $qa::magic_types [dict get $template rail_layer]]
    lassign [dict get $template rails] ground power

    # each cell's shapes in its rail bands, in its own frame
    set banded [dict create]
    dict for {cell geometry} [dict get $arrays geometries] {
        lassign [dict get $geometry bbox] bx1 by1 bx2 by2
        set kept {}
        foreach type $types {
            if {![dict exists $geometry rects $type]} {
                continue
            }
            foreach rect [dict get $geometry rects $type] {
                lassign $rect x1 y1 x2 y2
                if {($y2 > $by1 - $half && $y1 < $by1 + $half) || ($y2 > $by2 - $half && $y1 < $by2 + $half)} {
                    lappend kept $rect
                }
            }
        }
        dict set banded $cell $kept
    }

    set kinds [dict create]
    for {set r 0} {$r < [llength $row_ids]} {incr r} {
        set ids [lindex $row_ids $r]
        set rects {}
        foreach id $ids {
            set instance [dict get $instances $id]
            set cell [dict get $instance cell]
            set transform [qa::arrays::transform [dict get $arrays geometries $cell bbox] [dict get $instance orient] \
                [dict get $instance x] [dict get $instance y] 1]
            foreach rect [dict get $banded $cell] {
                lappend rects [qa::mag::transform_rect $transform $rect]
            }
        }
        set first [dict get $instances [lindex $ids 0]]
        set last [dict get $instances [lindex $ids end]]
        set x1 [dict get $first x]
        set x2 [expr {[dict get $last x] + [dict get $last width]}]
        set y [dict get $first y]
        # a row placed N has its ground rail at its bottom, one placed FS its power rail
        foreach {edge net} [list $y [expr {$r % 2 ? $power : $ground}] [expr {$y + $height}] [expr {$r % 2 ? $ground : $power}]] {
            set band [list $x1 [expr {$edge - $half}] $x2 [expr {$edge + $half}]]
            set near [lmap rect $rects {
                expr {[lindex $rect 3] > [lindex $band 1] && [lindex $rect 1] < [lindex $band 3] ? $rect : [continue]}
            }]
            foreach gap [qa::wells::uncovered $band $near] {
                lassign $gap gx1 gy1 gx2 gy2
                set cells {}
                foreach id $ids {
                    set left [dict get $instances $id x]
                    if {$left + [dict get $instances $id width] >= $gx1 && $left <= $gx2} {
                        lappend cells "[dict get $instances $id cell] ([dict get $instances $id orient])"
                    }
                }
                qa::count kinds [list $net [lsort $cells] [expr {$gx2 - $gx1}] [expr {$gy2 - $gy1}]] "row $r at x = [qa::um $gx1] um"
            }
        }
    }
    set findings {}
    dict for {key value} $kinds {
        lassign $key net cells width height
        lassign $value count where
        lappend findings [list $where "the $net rail's [dict get $template rail_layer] leaves a gap [qa::um $width] um wide\
            and [qa::um $height] um high at [join $cells { and }] ([qa::places $count])"]
    }
    return $findings
}

# Taps: every site of every row, in its n-well band and its p-well band, within the tap rule of a tap contact of
# its own well, as Magic's LU.2 and LU.3 grow them. An n-well is shared by rows 2k and 2k+1, a p-well band by
# rows 2k+1 and 2k+2. Returns {findings worst}, worst being {reach where} of the site farthest from its taps.
proc qa::tap_findings {arrays template} {
    set reach [qa::tnm $template tap_reach_um]
    set site [qa::tnm $template site_width]
    set row_ids [dict get $arrays row_ids]
    set count [llength $row_ids]

    # contact centres of each row
    set contacts [dict create]
    for {set r 0} {$r < $count} {incr r} {
        foreach kind {nsubdiffcont psubdiffcont} {
            set centres {}
            foreach id [lindex $row_ids $r] {
                foreach rect [qa::placed_rects $arrays $id $kind] {
                    lassign $rect x1 y1 x2 y2
                    if {($x1 + $x2) % 2 || ($y1 + $y2) % 2} {
                        error "a tap contact of [dict get $arrays instances $id cell] has its centre off the nm grid"
                    }
                    lappend centres [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
                }
            }
            dict set contacts $r $kind $centres
        }
    }
    if {![llength [concat {*}[lmap r [dict keys $contacts] {dict get $contacts $r nsubdiffcont}]]]} {
        error "no cell of the arrays holds an N-tap contact (nsubdiffcont)"
    }

    set findings {}
    set worst [list -1 ""]
    for {set r 0} {$r < $count} {incr r} {
        lassign [qa::row_bands $arrays $template $r] extent nwell pwell
        set n_partner [expr {$r % 2 ? $r - 1 : $r + 1}]
        set p_partner [expr {$r % 2 ? $r + 1 : $r - 1}]
        foreach {kind band partner well} [list nsubdiffcont $nwell $n_partner n-well psubdiffcont $pwell $p_partner p-well] {
            set centres [dict get $contacts $r $kind]
            if {$partner >= 0 && $partner < $count} {
                lappend centres {*}[dict get $contacts $partner $kind]
            }
            set label [expr {$kind eq "nsubdiffcont" ? "an N-tap" : "a P-tap"}]
            if {![llength $centres]} {
                lappend findings [list "row $r" "no $label contact lies in its $well, so no site of the row is held"]
                continue
            }
            lassign [qa::row_reach $extent $band $centres $reach $site] failing row_worst row_worst_x
            if {$row_worst > [lindex $worst 0]} {
                set worst [list $row_worst "row $r, $well band of the site at x = [qa::um $row_worst_x] um"]
            }
            if {[llength $failing]} {
                lappend findings [list "row $r at x = [qa::um $row_worst_x] um" \
                    "[llength $failing] sites lie farther from $label contact of their $well than the tap rule of\
                    [qa::um $reach] um; the worst is [qa::um $row_worst] um"]
            }
        }
    }
    return [list $findings $worst]
}

# The sites of a row's band that its contacts don't hold, and the band's worst site: {failing worst worst_x}.
# Contacts whose square covers the band's whole height at the rule leave a question in x alone; the worst
# site's figure is then measured exactly in two dimensions.
proc qa::row_reach {extent band centres reach site} {
    lassign $extent x1 x2
    lassign $band y1 y2
    set one_dimensional 1
    set xs {}
    foreach centre $centres {
        lassign $centre cx cy
        if {abs($cy - $y1) > $reach || abs($cy - $y2) > $reach} {
            set one_dimensional 0
        }
        lappend xs $cx
    }
    set xs [lsort -integer $xs]

    # the point of the row farthest in x from every contact
    set far_x $x1
    set far [expr {abs([lindex $xs 0] - $x1)}]
    if {abs($x2 - [lindex $xs end]) > $far} {
        set far [expr {abs($x2 - [lindex $xs end])}]
        set far_x $x2
    }
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set a [lindex $xs $i]
        set b [lindex $xs $i+1]
        set middle [expr {($a + $b) / 2}]
        if {$middle >= $x1 && $middle <= $x2 && ($b - $a) / 2 > $far} {
            set far [expr {($b - $a) / 2}]
            set far_x $middle
        }
    }

    set failing {}
    set worst -1
    set worst_x $x1
    for {set x $x1} {$x < $x2} {incr x $site} {
        set part [list $x $y1 [expr {$x + $site}] $y2]
        set near [lmap centre $centres {
            expr {abs([lindex $centre 0] - $x) <= $reach + 2 * $site ? $centre : [continue]}
        }]
        set holds 0
        if {[llength $near]} {
            if {$one_dimensional} {
                set holds [qa::row_covered $x [expr {$x + $site}] $near $reach]
            } else {
                set holds [qa::wells::covered $part $near $reach]
            }
        }
        set contains_far [expr {$far_x >= $x && $far_x <= $x + $site}]
        if {!$holds || $contains_far} {
            set measured [expr {[llength $near] ? [qa::wells::reach $part $near] : [qa::wells::reach $part $centres]}]
            if {$measured > $reach} {
                lappend failing $x
            }
            if {$measured > $worst} {
                set worst $measured
                set worst_x $x
            }
        }
    }
    return [list $failing $worst $worst_x]
}

# whether the x intervals of squares of half-side reach about the centres cover [a, b]
proc qa::row_covered {a b centres reach} {
    set spans [lsort -integer -index 0 [lmap centre $centres {
        list [expr {[lindex $centre 0] - $reach}] [expr {[lindex $centre 0] + $reach}]
    }]]
    set reached $a
    foreach span $spans {
        lassign $span from to
        if {$from > $reached} {
            return 0
        }
        set reached [expr {max($reached, $to)}]
        if {$reached >= $b} {
            return 1
        }
    }
    return [expr {$reached >= $b}]
}

# prints the findings and the summary; returns the exit code
proc qa::report {options inputs arrays times seconds} {
    variable findings
    variable failures
    variable checks
    set lines {}
    foreach finding $findings {
        lassign $finding check where what
        lappend lines "FINDING $check $where: $what"
    }
    foreach failure $failures {
        lassign $failure check message
        lappend lines "CANNOT RUN $check: $message"
    }
    foreach note $qa::notes {
        lassign $note check message
        lappend lines "NOTE $check $message"
    }

    set library [dict get $inputs template library]
    lappend lines "" "| Check | Result | Findings | Seconds |" "|---|---|---|---|"
    foreach check $checks {
        set count [llength [lmap finding $findings {expr {[lindex $finding 0] eq $check ? 1 : [continue]}}]]
        set failed [llength [lmap failure $failures {expr {[lindex $failure 0] eq $check ? 1 : [continue]}}]]
        set result [expr {$failed ? "could not run" : ($count ? "found" : "clean")}]
        set time [expr {[dict exists $times $check] ? [dict get $times $check] : "-"}]
        lappend lines "| $check | $result | $count | $time |"
    }
    # reported, never a finding
    set failed [llength [lmap failure $failures {expr {[lindex $failure 0] eq "regularity" ? 1 : [continue]}}]]
    set time [expr {[dict exists $times regularity] ? [dict get $times regularity] : "-"}]
    lappend lines "| regularity | [expr {$failed ? "could not run" : "reported"}] | - | $time |"
    lappend lines ""
    if {$arrays ne ""} {
        set cells [dict size [dict get $inputs row_cells]]
        lappend lines "arrays: [llength [dict get $arrays rows]] rows, [dict size [dict get $arrays instances]] instances of $cells row cells, built and extracted in [dict get $times arrays] s"
        if {[dict get $arrays mode] eq "exact"} {
            lappend lines "pairs: every ordered pair of the $cells row cells in N and FN, [dict get $arrays wanted] junctions"
        } else {
            lappend lines "pairs: [dict get $arrays profiles] edge profiles of [expr {2 * $cells}] sides, [dict get $arrays wanted] pairs of profiles, each placed once"
        }
        foreach junction [dict get $arrays lost] {
            lappend lines "NOTE no legal row holds [join [lmap item $junction {join $item { }}] { beside }]: the two and a tap are wider than the tap pitch"
        }
        if {[dict exists $arrays worst_tap] && [lindex [dict get $arrays worst_tap] 0] >= 0} {
            lassign [dict get $arrays worst_tap] worst where
            lappend lines "taps: the farthest site lies [qa::um $worst] um from its nearest tap contact ($where); the rule is [dict get $inputs template tap_reach_um] um"
        }
    }
    lappend lines "run time: $seconds s"

    set found [expr {[llength $findings] == 1 ? "1 finding" : "[llength $findings] findings"}]
    set code 0
    if {[llength $failures]} {
        set code 2
        set verdict "QA ERROR: [llength $failures] of the checks could not run on $library"
    } elseif {[dict get $options report_only]} {
        set verdict "QA REPORT: $found on $library, every check ran"
    } elseif {[llength $findings]} {
        set code 1
        set verdict "QA FAIL: $found on $library"
    } else {
        set verdict "QA PASS: $library"
    }
    lappend lines $verdict
    set handle [open [file join [dict get $inputs out] report.txt] w]
    puts $handle [join $lines \n]
    close $handle
    puts [join $lines \n]
    return $code
}
