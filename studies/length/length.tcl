#!/usr/bin/env tclsh
# device length study: sleep leakage of the base devices against L at every corner

source [file join [file dirname [file normalize [info script]]] .. .. char ngspice.tcl]

namespace eval length {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
    variable build build/studies/length
    variable report_path build/studies/length/length.md

    # off special devices at other gmin values, and their corners
    variable gmin_probe {
        1e-12 {tt_025C_1v80}
        1e-15 {tt_025C_1v80}
        1e-21 {tt_025C_1v80}
    }

    # worst ratios within one part in a million are equal, and the shorter L is taken
    variable tie 1e-6

    # Round-off in the solution leaves up to about 0.05 fA on a terminal whose node sits at VDD, so a device's
    # four currents sum to zero only within this. The same bound holds the gate current, which the models lack.
    variable balance_relative 1e-3
    variable balance_absolute 1e-16

    variable types {nfet pfet}
    variable families {special regular}
}


# model reading

proc length::read_text {path} {
    variable text_cache
    if {[info exists text_cache($path)]} {
        return $text_cache($path)
    }
    if {![file readable $path]} {
        error "the model file $path is not there"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set text_cache($path) $text
    return $text
}

proc length::lower_text {path} {
    variable lower_cache
    if {![info exists lower_cache($path)]} {
        set lower_cache($path) [string tolower [length::read_text $path]]
    }
    return $lower_cache($path)
}

# lines of one .lib section, or of the whole file
proc length::section_lines {path section} {
    set lines [split [length::read_text $path] \n]
    if {$section eq ""} {
        return $lines
    }
    set inside 0
    set found 0
    set kept {}
    foreach line $lines {
        if {!$inside && [regexp -nocase "^\\s*\\.lib\\s+[string map {. \\.} $section]\\s*$" $line]} {
            set inside 1
            set found 1
            continue
        }
        if {$inside && [regexp -nocase "^\\s*\\.endl(\\s|$)" $line]} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend kept $line
        }
    }
    if {!$found} {
        error "$path has no .lib section $section"
    }
    if {$inside} {
        error "$path: the .lib section $section has no .endl"
    }
    return $kept
}

# files that a .lib section reads, in order
proc length::section_files {path section {seen {}}} {
    variable files_cache
    set key [list [file normalize $path] $section]
    if {[llength $seen] == 0} {
        if {![info exists files_cache($key)]} {
            set files_cache($key) [length::section_files $path $section [list {}]]
        }
        return $files_cache($key)
    }
    if {[lsearch -exact $seen $key] >= 0} {
        return {}
    }
    set files [list [file normalize $path]]
    set folder [file dirname $path]
    foreach line [length::section_lines $path $section] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            lappend files {*}[length::section_files [file join $folder $name] "" [concat $seen [list $key]]]
        } elseif {[regexp -nocase {^\s*\.lib\s+"?([^"\s]+)"?\s+(\S+)\s*$} $line -> name inner]} {
            lappend files {*}[length::section_files [file join $folder $name] $inner [concat $seen [list $key]]]
        }
    }
    return $files
}

proc length::meters_to_nm {value what} {
    if {![string is double -strict $value]} {
        error "$what is '$value', which is not a number"
    }
    return [expr {round($value * 1e9)}]
}

# bins {lmin lmax wmin wmax} in nm of a subcircuit
proc length::model_bins {lib corner subckt} {
    set definitions {}
    foreach path [lsort -unique [length::section_files $lib $corner]] {
        set text [length::read_text $path]
        if {[string first [string tolower $subckt] [length::lower_text $path]] < 0} {
            continue
        }
        set starts [regexp -all -inline -indices -line -nocase "^\\s*\\.subckt\\s+$subckt\\s" $text]
        foreach start $starts {
            set from [lindex $start 1]
            if {![regexp -indices -line -nocase -start $from {^\s*\.ends} $text end]} {
                error "$path: .subckt $subckt has no .ends"
            }
            lappend definitions [list $path [string range $text $from [lindex $end 0]]]
        }
    }
    if {[llength $definitions] == 0} {
        error "the $corner section of $lib defines no subcircuit $subckt"
    }
    if {[llength $definitions] > 1} {
        error "the $corner section of $lib defines $subckt more than once"
    }
    lassign [lindex $definitions 0] path text

    # join continuation lines, leaving out comments
    set body ""
    foreach line [split $text \n] {
        if {[regexp {^\s*(\*|$)} $line]} {
            continue
        }
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            append body " " $rest
        } else {
            append body \n $line
        }
    }

    set bins {}
    foreach card [split $body \n] {
        if {![regexp -nocase {^\s*\.model\s+(\S+)\s+[np]mos(\s|$)} $card -> model]} {
            continue
        }
        set bin {}
        foreach limit {lmin lmax wmin wmax} {
            if {![regexp -nocase "\\m$limit\\s*=\\s*(\\S+)" $card -> value]} {
                error "$path: model $model of $subckt gives no $limit"
            }
            lappend bin [length::meters_to_nm $value "$path: $limit of model $model"]
        }
        lappend bins $bin
    }
    if {[llength $bins] == 0} {
        error "$path: $subckt has no model cards"
    }
    return $bins
}

# Every grid length in a bin that holds W, both ends included. Which of them ngspice models is left to
# length::probe, because in the kit's hsa mode ngspice takes no bin at its lmax.
proc length::bin_lengths {bins w_nm grid_nm} {
    set lengths {}
    foreach bin $bins {
        lassign $bin lmin lmax wmin wmax
        if {$w_nm < $wmin || $w_nm > $wmax} {
            continue
        }
        set first [expr {(($lmin + $grid_nm - 1) / $grid_nm) * $grid_nm}]
        for {set l $first} {$l <= $lmax} {incr l $grid_nm} {
            lappend lengths $l
        }
    }
    if {[llength $lengths] == 0} {
        error "no model bin holds W = [expr {$w_nm / 1000.0}] um"
    }
    return [lsort -integer -unique $lengths]
}

# lengths of each type's special model at the base's W, the same in every corner's cards
proc length::candidates {lib} {
    variable types
    set grid [zr::nm $zr::grid]
    set candidates [dict create]
    foreach type $types {
        set special [dict get $zr::models $type special]
        set lengths ""
        foreach corner [dict keys $zr::corners] {
            set process [dict get $zr::corners $corner process]
            set found [length::bin_lengths [length::model_bins $lib $process $special] [zr::nm $zr::base_w] $grid]
            if {$lengths eq ""} {
                set lengths $found
            } elseif {$found ne $lengths} {
                error "$special has lengths $lengths at one corner and $found at $corner"
            }
        }
        dict set candidates $type $lengths
    }
    return $candidates
}

# At the base's contacted pitch a gate's source and drain contacts sit (pitch - L) / 2 from its edge, and
# that must lie on the grid.
proc length::drawable {l_nm pitch_nm} {
    if {[catch {zr::contact_offset [length::um $pitch_nm] [length::um $l_nm]} message]} {
        if {![string match "*off the*grid*" $message]} {
            error $message
        }
        return 0
    }
    return 1
}

# model probes

proc length::probe_deck {lib section devices} {
    set lines [list "* length study, model probe" ".lib \"$lib\" $section" "vsupply vdd 0 1" ""]
    dict for {name device} $devices {
        set pins [expr {[dict get $device type] eq "nfet" ? "vdd 0 0 0" : "0 vdd vdd vdd"}]
        lappend lines "x$name $pins [dict get $device model] w=[dict get $device w] l=[expr {[dict get $device l_nm] / 1000.0}]"
    }
    lappend lines "" ".control" "op" "print all > values.txt" ".endc" ".end"
    return [join $lines \n]\n
}

# ngspice's own words when it has no model for a device's W and L, or ""
proc length::refusal {log} {
    foreach line [split $log \n] {
        if {[regexp -nocase {could not find a valid modelname} $line]} {
            return "ngspice: [string trim $line]"
        }
    }
    return ""
}

# Which devices ngspice models. A group is {folder section devices}, with devices a dict of name and
# {type model w l_nm}, and runs as one deck. A deck that ngspice refuses for want of a model runs again as one
# deck a device, so that each refusal falls on its own device; any other failure is an error. Returns
# {results decks}: per group a dict of name and "" (modelled) or ngspice's reason, and the decks run.
proc length::probe {lib groups} {
    set lib [file normalize $lib]
    set runs {}
    foreach group $groups {
        lassign $group folder section devices
        if {[dict size $devices] == 0} {
            error "$folder: a probe with no devices"
        }
        lappend runs [list $folder [length::probe_deck $lib $section $devices] {vsupply#branch}]
    }
    set outcomes [ngspice::launch $runs]
    set decks [llength $runs]

    set results {}
    set split_runs {}
    set split_keys {}
    foreach group $groups run $runs outcome $outcomes {
        lassign $group folder section devices
        set reason [length::refusal [lindex $outcome 1]]
        set result [dict create]
        if {$reason eq ""} {
            ngspice::outcome_values $run $outcome
            foreach name [dict keys $devices] {
                dict set result $name ""
            }
        } elseif {[dict size $devices] == 1} {
            dict set result [lindex [dict keys $devices] 0] $reason
        } else {
            dict for {name device} $devices {
                lappend split_runs [list [file join $folder $name] [length::probe_deck $lib $section [dict create $name $device]] {vsupply#branch}]
                lappend split_keys [list [llength $results] $name]
            }
        }
        lappend results $result
    }

    if {[llength $split_runs]} {
        incr decks [llength $split_runs]
        foreach key $split_keys run $split_runs outcome [ngspice::launch $split_runs] {
            lassign $key index name
            set reason [length::refusal [lindex $outcome 1]]
            if {$reason eq ""} {
                ngspice::outcome_values $run $outcome
            }
            set result [lindex $results $index]
            dict set result $name $reason
            lset results $index $result
        }
    }
    return [list $results $decks]
}

# The lengths of each type and family that ngspice models at every corner, and the refusals as
# {type family l_nm corner reason}. The regular models are probed at the special model's lengths.
proc length::sweep {lib} {
    variable build
    variable types
    variable families
    set candidates [length::candidates $lib]
    set groups {}
    set keys {}
    foreach corner [dict keys $zr::corners] {
        foreach l [lsort -integer -unique [concat {*}[dict values $candidates]]] {
            set devices [dict create]
            foreach type $types {
                if {[lsearch -exact [dict get $candidates $type] $l] < 0} {
                    continue
                }
                foreach family $families {
                    dict set devices ${family}_$type [dict create type $type model [dict get $zr::models $type $family] \
                        w [length::width $family] l_nm $l]
                }
            }
            lappend groups [list [file join $build probe ${corner}_$l] [dict get $zr::corners $corner process] $devices]
            lappend keys $corner
        }
    }
    lassign [length::probe $lib $groups] results decks

    set refused {}
    set failing [dict create]
    foreach corner $keys group $groups result $results {
        dict for {name reason} $result {
            if {$reason ne ""} {
                lassign [split $name _] family type
                set l [dict get [lindex $group 2] $name l_nm]
                lappend refused [list $type $family $l $corner $reason]
                dict set failing $type $family $l 1
            }
        }
    }
    set lengths [dict create]
    foreach type $types {
        foreach family $families {
            set kept {}
            foreach l [dict get $candidates $type] {
                if {![dict exists $failing $type $family $l]} {
                    lappend kept $l
                }
            }
            dict set lengths $type $family $kept
        }
        if {[llength [dict get $lengths $type special]] == 0} {
            error "ngspice models [dict get $zr::models $type special] at no length at W = $zr::base_w um"
        }
    }
    return [dict create candidates $candidates lengths $lengths refused $refused probe_decks $decks]
}

# circuits

proc length::off_bias {type} {
    if {$type eq "nfet"} {
        return {d vdd g gnd s gnd b gnd}
    }
    return {d gnd g vdd s vdd b vdd}
}

proc length::width {family} {
    if {$family eq "special"} {
        return $zr::base_w
    }
    return $zr::special_below_w
}

# Source and drain each take half of an interior diffusion column of the base, whose gates stand one contacted
# pitch apart.
proc length::device {type family l_nm terminals} {
    set w [length::width $family]
    set l [expr {$l_nm / 1000.0}]
    set half [expr {($zr::base_pitch - $l) / 2.0}]
    set area [format %.6g [expr {$w * $half}]]
    set perimeter [format %.6g [expr {$w + 2.0 * $half}]]
    return [dict create model [dict get $zr::models $type $family] w $w l $l \
        ad $area as $area pd $perimeter ps $perimeter terminals $terminals]
}

proc length::off_circuit {type family l_nm} {
    set name "off_${type}_${family}_$l_nm"
    set role [string index $type 0]
    return [dict create name $name devices [dict create $role [length::device $type $family $l_nm [length::off_bias $type]]]]
}

proc length::inverter_circuit {family ln_nm lp_nm input} {
    set name "inv_${family}_${ln_nm}_${lp_nm}_a$input"
    set a [expr {$input ? "vdd" : "gnd"}]
    set y "${name}_y"
    return [dict create name $name devices [dict create \
        n [length::device nfet $family $ln_nm [list d $y g $a s gnd b gnd]] \
        p [length::device pfet $family $lp_nm [list d $y g $a s vdd b vdd]]]]
}

# 0 V probe: the current into the terminal
proc length::probe_name {circuit role terminal} {
    return "v[dict get $circuit name]_$role$terminal"
}

proc length::node {name} {
    if {$name eq "gnd"} {
        return 0
    }
    return $name
}

proc length::deck {title corner gmin circuits} {
    set process [dict get $zr::corners $corner process]
    set vdd [dict get $zr::corners $corner vdd]
    set temp [dict get $zr::corners $corner temp]
    set lines [list "* $title" ".lib \"[ngspice::lib_path]\" $process" ".option gmin=$gmin" ".temp $temp" "vsupply vdd 0 $vdd" ""]
    foreach circuit $circuits {
        dict for {role device} [dict get $circuit devices] {
            set pins {}
            foreach terminal {d g s b} {
                set inner "[dict get $circuit name]_$role$terminal"
                lappend lines "[length::probe_name $circuit $role $terminal] [length::node [dict get $device terminals $terminal]] $inner 0"
                lappend pins $inner
            }
            set parameters {}
            foreach key {w l ad as pd ps} {
                lappend parameters "$key=[dict get $device $key]"
            }
            lappend lines "x[dict get $circuit name]_$role [join $pins] [dict get $device model] [join $parameters]"
        }
        lappend lines ""
    }
    lappend lines ".control" "op" "print all > values.txt" ".endc" ".end"
    return [join $lines \n]\n
}

proc length::expected {circuits} {
    set names {}
    foreach circuit $circuits {
        dict for {role device} [dict get $circuit devices] {
            foreach terminal {d g s b} {
                lappend names "[string tolower [length::probe_name $circuit $role $terminal]]#branch"
            }
        }
    }
    return $names
}

# figures

# Per terminal, the current into the device; the leakage is the sum over the terminals on vdd. The terminal
# currents of every device must sum to zero, and its gate current must be zero.
proc length::circuit_figures {circuit currents} {
    variable balance_relative
    variable balance_absolute
    set terminals [dict create]
    set leakage 0.0
    set imbalance 0.0
    dict for {role device} [dict get $circuit devices] {
        set total 0.0
        set largest 0.0
        foreach terminal {d g s b} {
            set name "[string tolower [length::probe_name $circuit $role $terminal]]#branch"
            if {![dict exists $currents $name]} {
                error "no current $name"
            }
            set current [dict get $currents $name]
            dict set terminals $role$terminal $current
            set total [expr {$total + $current}]
            set largest [expr {max($largest, abs($current))}]
            if {[dict get $device terminals $terminal] eq "vdd"} {
                set leakage [expr {$leakage + $current}]
            }
        }
        set bound [expr {$balance_relative * $largest + $balance_absolute}]
        if {abs($total) > $bound} {
            error "[dict get $circuit name] $role: the terminal currents sum to $total A, not zero"
        }
        if {abs([dict get $terminals ${role}g]) > $bound} {
            error "[dict get $circuit name] $role: a gate current of [dict get $terminals ${role}g] A, which the models can't give"
        }
        set imbalance [expr {max($imbalance, abs($total))}]
    }
    return [dict create terminals $terminals leakage $leakage imbalance $imbalance]
}

# The picker. For each corner, the least leakage over the lengths; for each length, its worst ratio over the
# corners to that least. The length with the smallest worst ratio is chosen, the shorter one on a tie.
proc length::pick {leakage corners} {
    variable tie
    if {[dict size $leakage] == 0} {
        error "no lengths to pick from"
    }
    if {[llength $corners] == 0} {
        error "no corners to pick over"
    }
    dict for {l by_corner} $leakage {
        if {![string is double -strict $l] || $l <= 0} {
            error "the length '$l' is not a positive number"
        }
        foreach corner $corners {
            if {![dict exists $by_corner $corner]} {
                error "L = $l has no leakage at $corner"
            }
            set value [dict get $by_corner $corner]
            if {![string is double -strict $value]} {
                error "L = $l at $corner: the leakage '$value' is not a number"
            }
            if {$value <= 0} {
                error "L = $l at $corner: the leakage $value is not positive"
            }
        }
        foreach corner [dict keys $by_corner] {
            if {[lsearch -exact $corners $corner] < 0} {
                error "L = $l has a leakage at $corner, which is not a corner of the study"
            }
        }
    }
    foreach corner $corners {
        set least ""
        dict for {l by_corner} $leakage {
            set value [dict get $by_corner $corner]
            if {$least eq "" || $value < $least} {
                set least $value
            }
        }
        dict set least_at $corner $least
    }
    set ratios [dict create]
    set chosen ""
    foreach l [lsort -real [dict keys $leakage]] {
        set worst 0.0
        foreach corner $corners {
            set ratio [expr {[dict get $leakage $l $corner] / [dict get $least_at $corner]}]
            dict set ratios $l $corner $ratio
            set worst [expr {max($worst, $ratio)}]
        }
        dict set ratios $l worst $worst
        if {$chosen eq "" || $worst < $best * (1.0 - $tie)} {
            set chosen $l
            set best $worst
        }
    }
    return [dict create l $chosen worst $best ratios $ratios least $least_at]
}

# The pick over the lengths that the base can draw at its contacted pitch (length::drawable). Returns the pick,
# with the lengths left out under dropped.
proc length::choose {leakage corners pitch_nm grid_nm} {
    set kept [dict create]
    set dropped {}
    dict for {l by_corner} $leakage {
        if {![string is double -strict $l] || $l <= 0} {
            error "the length '$l' is not a positive number"
        }
        if {[length::drawable [zr::nm $l] $pitch_nm]} {
            dict set kept $l $by_corner
        } else {
            lappend dropped $l
        }
    }
    if {[dict size $leakage] && [dict size $kept] == 0} {
        error "no length of [lsort -real [dict keys $leakage]] um keeps the contacts on the [length::um $grid_nm] um grid at a [length::um $pitch_nm] um pitch"
    }
    set picked [length::pick $kept $corners]
    dict set picked dropped [lsort -real $dropped]
    return $picked
}

# lengths that differ from the template
proc length::differences {chosen} {
    set lines {}
    foreach {type variable} {nfet nfet_l pfet pfet_l} {
        if {![dict exists $chosen $type]} {
            error "no chosen length for the $type"
        }
        set l [dict get $chosen $type]
        if {[zr::nm $l] != [zr::nm [set zr::$variable]]} {
            lappend lines "$type: the study chooses L = $l um, the template has zr::$variable [set zr::$variable]"
        }
    }
    return $lines
}

# three significant digits, no exponent
proc length::sig3 {value} {
    if {![string is double -strict $value]} {
        error "'$value' is not a number"
    }
    if {$value == 0} {
        return 0
    }
    set digits [expr {int(floor(log10(abs($value))))}]
    set decimals [expr {max(0, 2 - $digits)}]
    set scale [expr {10.0 ** ($digits - 2)}]
    set rounded [expr {round($value / $scale) * $scale}]
    if {abs($rounded) >= 10.0 ** ($digits + 1)} {
        set decimals [expr {max(0, $decimals - 1)}]
    }
    return [format "%.${decimals}f" $rounded]
}

proc length::fa {amps} {
    return [length::sig3 [expr {$amps * 1e15}]]
}

proc length::um {l_nm} {
    return [format %.3f [expr {$l_nm / 1000.0}]]
}

# the study

proc length::corner_circuits {sweep} {
    variable types
    variable families
    set circuits {}
    foreach type $types {
        foreach family $families {
            foreach l [dict get $sweep lengths $type $family] {
                lappend circuits [length::off_circuit $type $family $l]
            }
        }
    }
    foreach family $families {
        foreach ln [dict get $sweep lengths nfet $family] {
            foreach lp [dict get $sweep lengths pfet $family] {
                foreach input {0 1} {
                    lappend circuits [length::inverter_circuit $family $ln $lp $input]
                }
            }
        }
    }
    return $circuits
}

proc length::gmin_circuits {sweep} {
    set circuits {}
    foreach type {nfet pfet} {
        foreach l [dict get $sweep lengths $type special] {
            lappend circuits [length::off_circuit $type special $l]
        }
    }
    return $circuits
}

proc length::choose_at {by_corner sweep type} {
    return [length::choose [length::off_leakage $by_corner [dict get $sweep lengths $type special] $type] \
        [dict keys $zr::corners] [zr::nm $zr::base_pitch] [zr::nm $zr::grid]]
}

proc length::study {with_gmin} {
    variable build
    variable gmin_probe
    variable types
    set lib [ngspice::lib_path]
    set sweep [length::sweep $lib]

    set runs {}
    set plan {}
    set circuits [length::corner_circuits $sweep]
    foreach corner [dict keys $zr::corners] {
        set deck [length::deck "length study, $corner" $corner $zr::gmin $circuits]
        lappend runs [list [file join $build corner_$corner] $deck [length::expected $circuits]]
        lappend plan [list corner $corner $circuits]
    }
    if {$with_gmin} {
        set probe [length::gmin_circuits $sweep]
        dict for {gmin probe_corners} $gmin_probe {
            if {$gmin == $zr::gmin} {
                continue
            }
            foreach corner $probe_corners {
                set deck [length::deck "length study, gmin $gmin at $corner" $corner $gmin $probe]
                lappend runs [list [file join $build gmin_${gmin}_$corner] $deck [length::expected $probe]]
                lappend plan [list gmin [list $gmin $corner] $probe]
            }
        }
    }
    set results [ngspice::run $runs]

    set figures [dict create sweep $sweep imbalance 0.0]
    foreach step $plan currents $results {
        lassign $step kind key circuits
        foreach circuit $circuits {
            set circuit_figures [length::circuit_figures $circuit $currents]
            dict set figures $kind {*}$key [dict get $circuit name] $circuit_figures
            dict set figures imbalance [expr {max([dict get $figures imbalance], [dict get $circuit_figures imbalance])}]
        }
    }

    set chosen [dict create]
    foreach type $types {
        set picked [length::choose_at [dict get $figures corner] $sweep $type]
        dict set figures pick $type $picked
        dict set chosen $type [dict get $picked l]
    }
    dict set figures chosen $chosen
    return $figures
}

# off special devices, per length and corner
proc length::off_leakage {by_corner lengths type} {
    set leakage [dict create]
    foreach l $lengths {
        foreach corner [dict keys $zr::corners] {
            dict set leakage [length::um $l] $corner [dict get $by_corner $corner off_${type}_special_$l leakage]
        }
    }
    return $leakage
}

# the report

proc length::leak {figures corner name} {
    return [dict get $figures corner $corner $name leakage]
}

# leakage in fA, or why there is none
proc length::leak_cell {figures corner name} {
    if {![dict exists $figures corner $corner $name]} {
        return "no model"
    }
    return [length::fa [length::leak $figures $corner $name]]
}

proc length::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

proc length::ngspice_version {} {
    set text [exec ngspice -v]
    if {![regexp {ngspice-(\S+)} $text -> version]} {
        error "ngspice -v gave no version"
    }
    return $version
}

# every length of any type and family, in nm
proc length::all_lengths {sweep part} {
    set lengths {}
    dict for {type by_family} [dict get $sweep lengths] {
        dict for {family list} $by_family {
            if {$part eq "all" || $part eq $family} {
                lappend lengths {*}$list
            }
        }
    }
    return [lsort -integer -unique $lengths]
}

proc length::report {figures} {
    variable gmin_probe
    set sweep [dict get $figures sweep]
    set chosen [dict get $figures chosen]
    set corners [dict keys $zr::corners]
    set ln [zr::nm [dict get $chosen nfet]]
    set lp [zr::nm [dict get $chosen pfet]]
    set pitch $zr::base_pitch
    set pitch_nm [zr::nm $pitch]
    set grid_nm [zr::nm $zr::grid]
    set nfet_special [dict get $zr::models nfet special]
    set pfet_special [dict get $zr::models pfet special]
    set nfet_regular [dict get $zr::models nfet regular]
    set pfet_regular [dict get $zr::models pfet regular]
    set candidates [lsort -integer -unique [concat {*}[dict values [dict get $sweep candidates]]]]
    set behaviour [ngspice::behaviour]
    set out {}

    lappend out "<!-- generated by studies/length/length.tcl (tclsh studies/length/length.tcl report); edit the driver, not this file -->"
    lappend out "# Device length study" ""
    lappend out "The base devices are drawn at one width, $zr::base_w um, which Magic extracts as `$nfet_special` and `$pfet_special`.\
        This study picks the length of each device type for least sleep leakage over the three corners, among the lengths that ngspice models\
        with the kit's settings (`ngbehavior=$behaviour`) and that the base can draw at its $pitch um contacted pitch.\
        The regular models (`$nfet_regular` and `$pfet_regular`) are run beside them at W = $zr::special_below_w um, the smallest width that extracts as a regular device, for comparison only." ""

    lappend out "## Result" ""
    set rows {}
    foreach {type variable} {nfet nfet_l pfet pfet_l} {
        set picked [dict get $figures pick $type]
        set l [dict get $picked l]
        set verdict [expr {[zr::nm $l] == [zr::nm [set zr::$variable]] ? "agrees" : "differs"}]
        lappend rows [list $type "`[dict get $zr::models $type special]`" $l [length::sig3 [dict get $picked worst]] "[set zr::$variable] ($verdict)"]
    }
    lappend out [length::table {"Device type" "Model" "Chosen L (um)" "Worst ratio" "Template L (um)"} $rows] ""
    lappend out "The rule is the one in `length::pick`. At each corner we take the least leakage of the device type over its lengths,\
        and we divide every length's leakage at that corner by it. A length's worst ratio is the largest of its three ratios,\
        and the length with the smallest worst ratio is chosen. Worst ratios within one part in a million count as equal, and then the shorter length is taken.\
        Only the lengths that ngspice models at all three corners and that keep the contacts on the grid take part (see Lengths below)." ""
    foreach type {nfet pfet} {
        set picked [dict get $figures pick $type]
        set rows {}
        foreach key [lsort -real [dict keys [dict get $picked ratios]]] {
            set row [list $key]
            foreach corner $corners {
                lappend row [length::sig3 [dict get $picked ratios $key $corner]]
            }
            lappend row [length::sig3 [dict get $picked ratios $key worst]]
            lappend rows $row
        }
        lappend out "Ratios of the off `[dict get $zr::models $type special]` to the least at each corner:" ""
        lappend out [length::table [concat {"L (um)"} $corners {worst}] $rows] ""
    }

    lappend out "## Lengths" ""
    lappend out "The special models' cards hold W = $zr::base_w um in bins from [length::um [lindex $candidates 0]] to [length::um [lindex $candidates end]] um\
        at all three corners. Which of the [expr {$zr::grid}] um grid points in those bins ngspice models is decided by running it with the kit's settings,\
        not by the cards. For each corner and each length, one probe deck holds an off device of each of the four models at that length\
        (the regular ones at W = $zr::special_below_w um). A deck that ngspice refuses for want of a model is run again as one deck a device,\
        so each refusal falls on its own model. A length that ngspice refuses at any corner is left out of that model's sweep." ""
    lappend out "The gates of the base stand at a $pitch um contacted pitch, and each gate's source and drain contacts sit ($pitch - L) / 2 from its edge.\
        That distance must lie on the [expr {$zr::grid}] um grid, so the pick for the base devices takes only the lengths for which ($pitch - L) / 2\
        is a multiple of [expr {$zr::grid}] um. The other modelled lengths are simulated and shown below, but are not picked.\
        In the table, no model means that ngspice refused the device at every corner." ""
    set refusals [dict create]
    set messages [dict create]
    foreach refusal [dict get $sweep refused] {
        lassign $refusal type family l corner reason
        dict lappend refusals [list $type $family $l] $corner
        dict lappend messages [list $type $family $l] $reason
    }
    set rows {}
    foreach l $candidates {
        set row [list [length::um $l] [format %.4f [expr {($pitch_nm - $l) / 2000.0}]] \
            [expr {[length::drawable $l $pitch_nm] ? "yes" : "no"}]]
        foreach family {special regular} {
            foreach type {nfet pfet} {
                if {[lsearch -exact [dict get $sweep candidates $type] $l] < 0} {
                    lappend row "not probed"
                } elseif {[dict exists $refusals [list $type $family $l]]} {
                    set where [dict get $refusals [list $type $family $l]]
                    lappend row [expr {[lsort $where] eq [lsort $corners] ? "no model" : "no model at [join $where {, }]"}]
                } else {
                    lappend row "modelled"
                }
            }
        }
        lappend rows $row
    }
    lappend out [length::table [list "L (um)" "($pitch - L) / 2 (um)" "Contacts on grid" "special nfet" "special hvt pfet" "regular nfet" "regular hvt pfet"] $rows] ""
    if {[dict size $refusals]} {
        set rows {}
        dict for {key corners_refused} $refusals {
            lassign $key type family l
            set model [dict get $zr::models $type $family]
            lappend rows [list "`$model`" [length::width $family] [length::um $l] [join $corners_refused {, }] \
                [join [lsort -unique [lmap message [dict get $messages $key] {regsub {^ngspice: } $message {}}]] {; }]]
        }
        lappend out "ngspice refused these devices in the probe decks:" ""
        lappend out [length::table {"Model" "W (um)" "L (um)" "Corners" "ngspice's message"} $rows] ""
    } else {
        lappend out "ngspice refused no device in the probe decks." ""
    }

    lappend out "## What was simulated" ""
    lappend out "Each corner is one ngspice deck on the kit's combined models (`\$PDK_ROOT/$zr::kit/libs.tech/combined/sky130.lib.spice`, section tt, ss or ff),\
        at the corner's VDD and temperature, with `.option gmin=$zr::gmin`. Every deck, the probes included, runs with the kit's ngspice settings,\
        which the study reads from `\$PDK_ROOT/$zr::kit/libs.tech/ngspice/spinit` ([join [lmap setting [ngspice::settings] {string cat "`" $setting "`"}] {, }])\
        and writes into the run folder's `.spiceinit`, so ngspice bins the models as it does in sign-off." ""
    lappend out "An off nfet has G, S and B at 0 V and D at VDD, and an off pfet has G, S and B at VDD and D at 0 V.\
        Every terminal of every device is connected to its bias through its own 0 V source, whose current is the current into that terminal.\
        The leakage is the sum of the currents into the terminals that sit on VDD, and each device's four currents must sum to zero.\
        The source and drain of each device take half of an interior diffusion column of the base (as = ad = W ($pitch - L) / 2 and ps = pd = W + $pitch - L, in um),\
        because the gates stand one contacted pitch apart whatever their length." ""
    lappend out "Each deck also holds an inverter of one nfet and one pfet for every pair of modelled lengths, in both input states, for each model family." ""

    foreach corner $corners {
        set rows {}
        foreach l [length::all_lengths $sweep all] {
            set row [list [length::um $l]]
            foreach family {special regular} {
                foreach type {nfet pfet} {
                    lappend row [length::leak_cell $figures $corner off_${type}_${family}_$l]
                }
            }
            lappend rows $row
        }
        lappend out "## Off devices at $corner" ""
        lappend out "Leakage in fA (W = $zr::base_w um for the special models, $zr::special_below_w um for the regular ones)." ""
        lappend out [length::table {"L (um)" "special nfet" "special hvt pfet" "regular nfet" "regular hvt pfet"} $rows] ""
    }

    set corner [lindex $corners 0]
    set rows {}
    foreach l [length::all_lengths $sweep special] {
        set row [list [length::um $l]]
        foreach type {nfet pfet} {
            set role [string index $type 0]
            set name off_${type}_special_$l
            foreach terminal {d g s b} {
                if {[dict exists $figures corner $corner $name]} {
                    lappend row [length::fa [dict get $figures corner $corner $name terminals $role$terminal]]
                } else {
                    lappend row "no model"
                }
            }
        }
        lappend rows $row
    }
    lappend out "## Terminal currents at $corner" ""
    lappend out "Current into each terminal of the off special devices, in fA. The nfet's leakage is its drain current, and the pfet's is the sum of its gate, source and bulk currents.\
        In the pfet the bulk current carries the gate-induced drain leakage and the drain junction, and the source current is the channel." ""
    lappend out [length::table {"L (um)" "nfet D" "nfet G" "nfet S" "nfet B" "pfet D" "pfet G" "pfet S" "pfet B"} $rows] ""

    lappend out "## Inverters" ""
    lappend out "Supply leakage in fA of an inverter at the chosen lengths (nfet [length::um $ln], pfet [length::um $lp]), beside the off device of the same family.\
        With A low the nfet is off, and with A high the pfet is off." ""
    set rows {}
    foreach corner $corners {
        foreach input {0 1} type {nfet pfet} {
            set l [expr {$type eq "nfet" ? $ln : $lp}]
            set row [list $corner [expr {$input ? "high" : "low"}]]
            foreach family {special regular} {
                lappend row [length::leak_cell $figures $corner inv_${family}_${ln}_${lp}_a$input]
                lappend row [length::leak_cell $figures $corner off_${type}_${family}_$l]
            }
            lappend rows $row
        }
    }
    lappend out [length::table {"Corner" "A" "special INV" "special off device" "regular INV" "regular off device"} $rows] ""

    # how far the other device's length moves each state, over the whole grid of pairs
    set spread 0.0
    foreach family {special regular} {
        foreach corner $corners {
            foreach input {0 1} {
                set off_type [expr {$input ? "pfet" : "nfet"}]
                set on_type [expr {$input ? "nfet" : "pfet"}]
                foreach outer [dict get $sweep lengths $off_type $family] {
                    set values {}
                    foreach inner [dict get $sweep lengths $on_type $family] {
                        set pair [expr {$input ? "${inner}_$outer" : "${outer}_$inner"}]
                        lappend values [length::leak $figures $corner inv_${family}_${pair}_a$input]
                    }
                    if {[llength $values] == 0} {
                        continue
                    }
                    set low [tcl::mathfunc::min {*}$values]
                    set high [tcl::mathfunc::max {*}$values]
                    set spread [expr {max($spread, ($high - $low) / $low)}]
                }
            }
        }
    }
    lappend out "The four terminal currents of every device summed to zero within [length::fa [dict get $figures imbalance]] fA in every deck,\
        which is round-off in the solution at nodes on VDD." ""
    lappend out "Over every pair of modelled lengths, family, corner and input state, the length of the device that is on moves the inverter's leakage by at most\
        [length::sig3 [expr {100.0 * $spread}]]%, so each device type's length can be chosen on its own off device." ""

    lappend out "## gmin" ""
    lappend out "ngspice puts gmin across every junction, so a reverse-biased junction at VDD carries gmin times VDD besides its own current.\
        The off special devices at the chosen lengths at tt_025C_1v80, in fA, with the change from the figure at the smallest gmin:" ""
    set values [dict create $zr::gmin [dict create \
        nfet [length::leak $figures tt_025C_1v80 off_nfet_special_$ln] \
        pfet [length::leak $figures tt_025C_1v80 off_pfet_special_$lp] \
        deck "tt_025C_1v80 corner deck"]]
    dict for {gmin probe_corners} $gmin_probe {
        if {$gmin == $zr::gmin} {
            continue
        }
        dict set values $gmin [dict create \
            nfet [dict get $figures gmin $gmin tt_025C_1v80 off_nfet_special_$ln leakage] \
            pfet [dict get $figures gmin $gmin tt_025C_1v80 off_pfet_special_$lp leakage] \
            deck "gmin deck"]
    }
    set vdd [dict get $zr::corners tt_025C_1v80 vdd]
    set smallest [tcl::mathfunc::min {*}[dict keys $values]]
    set rows {}
    foreach gmin [lsort -real -decreasing [dict keys $values]] {
        set row [list $gmin [length::fa [expr {$gmin * $vdd}]]]
        foreach type {nfet pfet} {
            set value [dict get $values $gmin $type]
            set base [dict get $values $smallest $type]
            lappend row [length::fa $value] "[length::sig3 [expr {100.0 * ($value - $base) / $base}]]%"
        }
        lappend row [dict get $values $gmin deck]
        lappend rows $row
    }
    lappend out [length::table {"gmin (S)" "gmin x VDD" "nfet off" "change" "pfet off" "change" "Deck"} $rows] ""
    lappend out "The pfet's leakage is read on its terminals at VDD, where round-off in the solution is larger than the smallest gmin terms,\
        so its figure stops changing sooner than the nfet's." ""

    set sentences {}
    dict for {gmin probe_corners} $gmin_probe {
        if {$gmin == $zr::gmin || [lsort $probe_corners] ne [lsort $corners]} {
            continue
        }
        set picks {}
        foreach type {nfet pfet} {
            set by_corner [dict create]
            foreach corner $corners {
                dict set by_corner $corner [dict get $figures gmin $gmin $corner]
            }
            set picked [length::choose_at $by_corner $sweep $type]
            lappend picks "L = [dict get $picked l] um for the $type (worst ratio [length::sig3 [dict get $picked worst]])"
        }
        lappend sentences "With gmin = $gmin S at all three corners, the rule chooses [join $picks { and }]."
    }
    if {[llength $sentences]} {
        lappend out [join $sentences " "] ""
    }

    lappend out "## How it was made" ""
    lappend out "The study ran on ngspice-[length::ngspice_version], one process and one thread per deck, in its own folder under $length::build,\
        with [dict get $sweep probe_decks] probe decks, [llength [dict keys $zr::corners]] corner decks and [expr {[llength [dict keys [dict get $figures gmin]]] ? [llength [concat {*}[dict values $gmin_probe]]] : 0}] gmin decks. It is made by" ""
    lappend out "    tclsh studies/length/length.tcl report" ""
    lappend out "which writes $length::report_path, and this file is a copy of it.\
        `tclsh studies/length/length.tcl check` runs only the probe and corner decks and exits non-zero when a chosen length differs from the template's."
    return [join $out \n]\n
}

# command line

proc length::usage {} {
    return "usage: tclsh studies/length/length.tcl report|check ?-jobs N?"
}

proc length::main {arguments} {
    variable root
    variable report_path
    global env
    cd $root
    set mode [lindex $arguments 0]
    foreach {option value} [lrange $arguments 1 end] {
        if {$option ne "-jobs" || ![string is integer -strict $value] || $value < 1} {
            error [length::usage]
        }
        set env(ZR_JOBS) $value
    }
    switch -- $mode {
        report {
            set figures [length::study 1]
            file mkdir [file dirname $report_path]
            set handle [open $report_path w]
            puts -nonewline $handle [length::report $figures]
            close $handle
            puts "wrote $report_path"
            foreach type {nfet pfet} {
                puts "$type: L = [dict get $figures chosen $type] um"
            }
            return 0
        }
        check {
            set figures [length::study 0]
            set lines [length::differences [dict get $figures chosen]]
            foreach type {nfet pfet} {
                puts "$type: L = [dict get $figures chosen $type] um"
            }
            if {[llength $lines]} {
                puts [join $lines \n]
                return 1
            }
            puts "the template's lengths agree with the study"
            return 0
        }
        default {
            error [length::usage]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {length::main $argv} status]} {
        puts stderr "length: $status"
        exit 2
    }
    exit $status
}
