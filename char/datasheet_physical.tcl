#!/usr/bin/env tclsh
# datasheets of the cells with no logic, from their LEF and the leakage and decap benches' run logs

set here [file dirname [file normalize [info script]]]
source [file join $here datasheet.tcl]
source [file join $here .. benches leakage.tcl]
source [file join $here .. benches decap.tcl]

namespace eval physical {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable out build/datasheets
    variable lef lef

    # the benches' run folders, each holding one folder a corner
    variable runs {
        leakage build/signoff/zr.sim.leakage/spec/leakage
        decap build/signoff/zr.sim.decap/spec/decap
    }

    # Where each figure is read: the first pattern that matches its name gives the bench and the file of the
    # corner's run folder. signoff keeps what the decap bench's post script prints, the junction areas, in post.log.
    variable sources {
        *_junction_um2 {decap post.log}
        *_cap_ff {decap run.log}
        *_density_* {decap run.log}
        *_fa {leakage run.log}
    }
}

# the bench and file that a figure is read from
proc physical::source {name} {
    variable sources
    dict for {pattern source} $sources {
        if {[string match $pattern $name]} {
            return $source
        }
    }
    error "no entry of physical::sources matches the figure $name, so its log is unknown"
}

# Reads figures of one corner: each name as a number, or {} with the reason of a figure that the bench says it
# did not print, where optional allows it. Returns {values reasons files}, where files lists each {bench file} read.
proc physical::read_figures {cell corner runs names {optional {}}} {
    datasheet::check_corner $corner
    set label "$cell at $corner"
    set logs [dict create]
    set values [dict create]
    set reasons [dict create]
    set files {}
    foreach name $names {
        lassign [physical::source $name] bench file
        if {[list $bench $file] ni $files} {
            lappend files [list $bench $file]
        }
        if {![dict exists $runs $bench]} {
            error "$label: no run folder of the $bench bench is given"
        }
        set path [file join [dict get $runs $bench] $corner $file]
        if {![dict exists $logs $path]} {
            if {![file readable $path]} {
                error "$label: the $bench bench's log $path is not there (signoff sim signoff/zr.toml $bench writes it)"
            }
            dict set logs $path [deck::read_log $path $label]
        }
        set log [dict get $logs $path]
        if {$name in $optional} {
            set reason ""
            dict set values $name [deck::figure $log $path $label $name reason]
            dict set reasons $name $reason
        } else {
            dict set values $name [deck::figure $log $path $label $name]
        }
    }
    return [list $values $reasons $files]
}

# Every figure of one cell's page. places: a dict of lef (our LEF folder), kit (the kit's name) and runs (bench to
# run folder).
proc physical::figures {cell corners places} {
    set kind [cells::no_logic $cell kind]
    set peer [cells::no_logic $cell peer]
    if {![llength $corners]} {
        error "$cell: no corner is given, so its page would hold no figure"
    }
    foreach corner $corners {
        datasheet::check_corner $corner
    }

    # sizes
    set lef [dict get $places lef]
    set own_lef [file join $lef $cell.lef]
    set site_lef [file join $lef zr_site.lef]
    set size [lef_read::size $cell $own_lef $site_lef]
    set lefs [list $own_lef $site_lef]
    set peer_size {}
    set kit_lefs {}
    if {$peer ne ""} {
        set kit [dict get $places kit]
        set kit_lefs [list [deck::hd_lef $kit] [deck::hd_sites $kit]]
        set peer_size [lef_read::size $peer {*}$kit_lefs]
    }

    # the figures of each corner
    set tags [list [decap::tag $cell]]
    set leakage [list ${cell}_fa]
    if {$peer ne ""} {
        lappend tags [decap::tag $peer]
        lappend leakage ${cell}_peer_fa
    }
    if {$kind eq "diode"} {
        lappend leakage ${cell}_margin_fa
    }
    set capacitance [lmap tag $tags {string cat $tag _cap_ff}]
    set density {}
    if {$kind eq "decap"} {
        set density [concat [lmap tag $tags {string cat $tag _density_ff_um2}] [list ${cell}_density_ratio]]
    }
    set junction {}
    if {$kind eq "diode"} {
        set junction [lmap tag $tags {string cat $tag _junction_um2}]
    }
    set names [concat $leakage $capacitance $density $junction]
    set by_corner [dict create]
    set reasons [dict create]
    foreach corner $corners {
        lassign [physical::read_figures $cell $corner [dict get $places runs] $names [concat $capacitance $density]] \
            values corner_reasons files
        dict set by_corner $corner $values
        dict set reasons $corner $corner_reasons
    }

    # the junction area does not change with the corner
    set areas {}
    foreach name $junction {
        set first [dict get $by_corner [lindex $corners 0] $name]
        foreach corner [lrange $corners 1 end] {
            set other [dict get $by_corner $corner $name]
            if {$other != $first} {
                error "$cell: $name is $other at $corner and $first at [lindex $corners 0], and a junction's area can't change with the corner"
            }
        }
        lappend areas $first
    }

    return [dict create cell $cell kind $kind peer $peer corners $corners places $places files $files lefs $lefs \
        kit_lefs $kit_lefs size $size peer_size $peer_size leakage $leakage capacitance $capacitance density $density junction $areas \
        by_corner $by_corner reasons $reasons]
}

proc physical::number {value format} {
    if {$value eq ""} {
        return "not printed"
    }
    return [format $format $value]
}

# A table of figures by corner, with a sentence for each reason why a figure is not printed
proc physical::corner_table {figures heads names format} {
    set lines [list [datasheet::row [concat Corner $heads]] [datasheet::rule [expr {1 + [llength $heads]}]]]
    set missing [dict create]
    foreach corner [dict get $figures corners] {
        set row [list $corner]
        foreach name $names {
            set value [dict get $figures by_corner $corner $name]
            lappend row [physical::number $value $format]
            if {$value eq ""} {
                dict lappend missing [list $name [dict get $figures reasons $corner $name]] $corner
            }
        }
        lappend lines [datasheet::row $row]
    }
    dict for {key corners} $missing {
        lassign $key name reason
        set where [expr {[llength $corners] == [llength [dict get $figures corners]] ? "at every corner" : "at [datasheet::series $corners]"}]
        lappend lines "" "The bench did not print $name $where, for this reason ($reason)."
    }
    return $lines
}

# what the cell is, in a sentence or two
proc physical::about {cell kind sites} {
    set gap [expr {$sites == 1 ? "one site" : "$sites sites"}]
    switch -- $kind {
        base {
            return "$cell is the uncommitted base block of the logic cells, four pfets and four nfets with every node but\
                the rails left floating. A logic cell adds poly licons and mcons to it, so as it stands it has no function."
        }
        tap {
            return "$cell ties the nwell to VPWR through an N tap and the substrate to VGND through a P tap. The other\
                cells hold no taps, so a block places $cell in every row at the tap pitch of the row template."
        }
        fill {
            return "$cell holds rails, wells and implants only. It fills a gap of $gap in a row, so that the rails, wells\
                and implants run on without a break."
        }
        decap {
            return "$cell holds MOS capacitors between VPWR and VGND over $gap, an nfet with its gate on VPWR and a pfet\
                with its gate on VGND. It is placed where a row has room, to decouple the supply."
        }
        diode {
            return "$cell is an antenna diode, an N diffusion in the p-well on pin DIODE. The router connects DIODE to a gate\
                whose wire would otherwise collect too much charge while it is etched, and the junction drains that charge."
        }
    }
    error "$cell is of the kind $kind, which has no description"
}

# the page of one cell
proc physical::page {figures} {
    set cell [dict get $figures cell]
    set kind [dict get $figures kind]
    set peer [dict get $figures peer]
    set size [dict get $figures size]
    set runs [dict get $figures places runs]

    # first line
    set sources [dict get $figures lefs]
    if {$peer ne ""} {
        lappend sources "the size of $peer in [join [lmap path [dict get $figures kit_lefs] {datasheet::shown $path}] { and }]"
    }
    set read [dict create]
    foreach item [dict get $figures files] {
        lassign $item bench file
        dict lappend read $bench <corner>/$file
    }
    dict for {bench files} $read {
        lappend sources "the $bench bench's run in [dict get $runs $bench] (its [join $files { and }])"
    }
    set sources [datasheet::series $sources]
    set lines [list "<!-- generated by char/datasheet_physical.tcl from $sources -->" "# $cell" ""]
    lappend lines [physical::about $cell $kind [dict get $size sites]]
    if {$peer eq ""} {
        lappend lines "" "$cell has no sky130_fd_sc_hd peer, so its tables give ours alone."
    } else {
        lappend lines "" "Its nearest sky130_fd_sc_hd cell is $peer, and every comparison on this page is made with it."
    }

    # size
    lappend lines "" "## Size" ""
    set heads [list Cell Sites "Width (um)" "Height (um)" "Area (um2)"]
    lappend lines [datasheet::row $heads] [datasheet::rule [llength $heads]]
    set sizes [list $cell $size]
    if {$peer ne ""} {
        lappend sizes $peer [dict get $figures peer_size]
    }
    foreach {name item} $sizes {
        lappend lines [datasheet::row [list $name [dict get $item sites] [format %.3f [dict get $item width]] \
            [format %.3f [dict get $item height]] [format %.4f [dict get $item area]]]]
    }
    set site_texts {}
    foreach {name item} $sizes {
        set text "[dict get $item site] ([format %.3f [dict get $item site_width]] x [format %.3f [dict get $item site_height]] um)"
        if {$text ni $site_texts} {
            lappend site_texts $text
        }
    }
    set text "Sites are counted in [datasheet::series $site_texts]."
    if {$peer ne ""} {
        set ratio [expr {[dict get $size area] / [dict get $figures peer_size area]}]
        append text " $cell takes [format %.3f $ratio] of the area of $peer."
    }
    lappend lines "" $text

    # leakage
    lappend lines "" "## Leakage" ""
    set names [dict get $figures leakage]
    set heads [list "$cell (fA)"]
    if {$peer ne ""} {
        lappend heads "$peer (fA)"
    }
    if {$kind eq "diode"} {
        set held [dict get $leakage::held $cell ports]
        set at [datasheet::series [lmap {port supply} $held {string cat $port " at " $supply}]]
        lappend heads "Margin (fA)"
        lappend lines "Leakage is the current that VPWR and VPB deliver with $at and every other port at its rail, so\
            that the diode is reverse biased at the supply, as the leakage bench measures it for $cell and for $peer\
            extracted the same way. The margin is the peer's current less ours." ""
    } else {
        set whom [expr {$peer eq "" ? $cell : "$cell and for $peer extracted the same way"}]
        lappend lines "Leakage is the magnitude of the current that VPWR and VPB deliver with every port at its rail, as\
            the leakage bench measures it for $whom. It includes the share of the shunts that the bench ties to every\
            node, which it prints as ${cell}_shunt_fa." ""
    }
    lappend lines {*}[physical::corner_table $figures $heads $names %.4g]

    # capacitance
    lappend lines "" "## Capacitance" ""
    set whom [expr {$peer eq "" ? $cell : "$cell and for $peer extracted the same way"}]
    lappend lines "The capacitance between VPWR and VGND is the decap bench's small-signal figure, with VPB on VPWR and\
        VNB on VGND, for $whom." ""
    set heads [list "$cell (fF)"]
    if {$peer ne ""} {
        lappend heads "$peer (fF)"
    }
    lappend lines {*}[physical::corner_table $figures $heads [dict get $figures capacitance] %.4g]

    # density
    if {$kind eq "decap"} {
        lappend lines "" "### Density" ""
        lappend lines "Density is the capacitance over the cell's area, and the ratio is ours over the peer's." ""
        set heads [list "$cell (fF/um2)" "$peer (fF/um2)" Ratio]
        lappend lines {*}[physical::corner_table $figures $heads [dict get $figures density] %.4g]
    }

    # junction
    if {$kind eq "diode"} {
        lassign [dict get $figures junction] ours theirs
        lappend lines "" "## Junction" ""
        lappend lines "The junction area is that of the diode device in each extracted netlist, as the decap bench's post\
            script reads it at every corner." ""
        lappend lines [datasheet::row [list "$cell (um2)" "$peer (um2)"]] [datasheet::rule 2] \
            [datasheet::row [list [format %.4f $ours] [format %.4f $theirs]]]
    }
    return [join $lines \n]\n
}

# Writes out/<cell>.md for each cell. Returns the paths written.
proc physical::write {cells corners places out} {
    set pages {}
    foreach cell $cells {
        lappend pages $cell [physical::page [physical::figures $cell $corners $places]]
    }
    file mkdir $out
    set written {}
    foreach {cell text} $pages {
        set path [file join $out $cell.md]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
        lappend written $path
    }
    return $written
}

proc physical::usage {} {
    return "usage: tclsh char/datasheet_physical.tcl ?-lef FOLDER? ?-kit NAME? ?-leakage FOLDER? ?-decap FOLDER? ?-out FOLDER? ?-corner NAME ...? ?CELL ...?"
}

proc physical::main {arguments} {
    variable root
    variable out
    variable lef
    variable runs
    cd $root
    set places [dict create lef $lef kit $zr::kit runs $runs]
    set corners {}
    set chosen {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -lef { set arguments [lassign $arguments value]; dict set places lef $value }
            -kit { set arguments [lassign $arguments value]; dict set places kit $value }
            -leakage { set arguments [lassign $arguments value]; dict set places runs leakage $value }
            -decap { set arguments [lassign $arguments value]; dict set places runs decap $value }
            -out { set arguments [lassign $arguments out] }
            -corner {
                set arguments [lassign $arguments corner]
                datasheet::check_corner $corner
                lappend corners $corner
            }
            default {
                if {[string match -* $word]} {
                    error [physical::usage]
                }
                lappend chosen $word
            }
        }
    }
    foreach value [list [dict get $places lef] [dict get $places kit] {*}[dict values [dict get $places runs]] $out] {
        if {$value eq ""} {
            error [physical::usage]
        }
    }
    if {![llength $chosen]} {
        set chosen [dict keys $cells::no_logic]
    }
    if {![llength $corners]} {
        set corners [datasheet::corners]
    }
    foreach path [physical::write $chosen $corners $places $out] {
        puts "wrote $path"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {physical::main $argv} message]} {
        puts stderr "datasheet_physical: $message"
        exit 1
    }
    exit 0
}
