# device length study
source studies/length/length.tcl

proc length_scratch {name} {
    set folder [file join build tests length $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc length_case {name} {
    return [file join tests cases length $name]
}

proc read_case {name} {
    set handle [open [length_case $name]]
    set text [read $handle]
    close $handle
    return $text
}

# leakage per corner, in the order of the template's corners
proc at_corners {tt ss ff} {
    return [dict create tt_025C_1v80 $tt ss_100C_1v60 $ss ff_n40C_1v95 $ff]
}

set length_corners [dict keys $zr::corners]

# picker

case length/pick_unequal_both_orders {
    set picked [length::pick [dict create 0.150 [at_corners 1e-15 2e-15 3e-15] 0.180 [at_corners 2e-15 4e-15 6e-15]] $length_corners]
    expect {[dict get $picked l] eq "0.150"}
    expect {[dict get $picked ratios 0.180 worst] == 2.0}
    set picked [length::pick [dict create 0.150 [at_corners 2e-15 4e-15 6e-15] 0.180 [at_corners 1e-15 2e-15 3e-15]] $length_corners]
    expect {[dict get $picked l] eq "0.180"}
    expect {[dict get $picked worst] == 1.0}
}

# 0.150 has the least sum, because ss dominates it, but 0.180 is three times worse at tt and ff
case length/pick_by_ratio_not_sum {
    set picked [length::pick [dict create 0.150 [at_corners 1e-15 100e-15 1e-15] 0.180 [at_corners 3e-15 90e-15 3e-15]] $length_corners]
    expect {[dict get $picked l] eq "0.150"}
    expect {abs([dict get $picked worst] - 100.0 / 90.0) < 1e-12}
    set picked [length::pick [dict create 0.150 [at_corners 3e-15 90e-15 3e-15] 0.180 [at_corners 1e-15 100e-15 1e-15]] $length_corners]
    expect {[dict get $picked l] eq "0.180"}
}

case length/pick_tie_takes_shorter {
    set picked [length::pick [dict create 0.180 [at_corners 1e-15 2e-15 3e-15] 0.150 [at_corners 1e-15 2e-15 3e-15]] $length_corners]
    expect {[dict get $picked l] eq "0.150"}
    set picked [length::pick [dict create 0.150 [at_corners 1e-15 2e-15 3e-15] 0.180 [at_corners 1e-15 2e-15 3e-15]] $length_corners]
    expect {[dict get $picked l] eq "0.150"}
}

# worst ratios 2e-6 apart are a difference, 0.5e-6 apart a tie
case length/pick_tie_limit {
    set picked [length::pick [dict create 0.150 [at_corners 1.000002e-15 1e-15 1e-15] 0.180 [at_corners 1e-15 1e-15 1e-15]] $length_corners]
    expect {[dict get $picked l] eq "0.180"}
    set picked [length::pick [dict create 0.150 [at_corners 1.0000005e-15 1e-15 1e-15] 0.180 [at_corners 1e-15 1e-15 1e-15]] $length_corners]
    expect {[dict get $picked l] eq "0.150"}
}

case length/pick_missing_corner {
    set leakage [dict create 0.150 [dict create tt_025C_1v80 1e-15 ff_n40C_1v95 1e-15] 0.180 [at_corners 1e-15 1e-15 1e-15]]
    expect_error "*L = 0.150 has no leakage at ss_100C_1v60*" { length::pick $leakage $length_corners }
}

case length/pick_garbled_value {
    expect_error "*0.180 at ss_100C_1v60*'1.2e-15x' is not a number*" {
        length::pick [dict create 0.150 [at_corners 1e-15 1e-15 1e-15] 0.180 [at_corners 1e-15 1.2e-15x 1e-15]] $length_corners
    }
    expect_error "*0.150 at tt_025C_1v80*not positive*" {
        length::pick [dict create 0.150 [at_corners 0 1e-15 1e-15] 0.180 [at_corners 1e-15 1e-15 1e-15]] $length_corners
    }
    expect_error "*0.180 at ff_n40C_1v95*-1e-15 is not positive*" {
        length::pick [dict create 0.150 [at_corners 1e-15 1e-15 1e-15] 0.180 [at_corners 1e-15 1e-15 -1e-15]] $length_corners
    }
    expect_error "*length 'short' is not a positive number*" {
        length::pick [dict create short [at_corners 1e-15 1e-15 1e-15]] $length_corners
    }
}

case length/pick_unknown_corner_or_nothing {
    set leakage [dict create 0.150 [dict merge [at_corners 1e-15 1e-15 1e-15] {nokit_corner 1e-15}]]
    expect_error "*nokit_corner, which is not a corner of the study*" { length::pick $leakage $length_corners }
    expect_error "*no lengths*" { length::pick {} $length_corners }
    expect_error "*no corners*" { length::pick [dict create 0.150 [at_corners 1e-15 1e-15 1e-15]] {} }
}

# template check

case length/differences_from_template {
    expect {[llength [length::differences [dict create nfet 0.180 pfet 0.150]]] == 0}
    set lines [length::differences [dict create nfet 0.180 pfet 0.155]]
    expect {[llength $lines] == 1}
    expect {[string match "pfet: the study chooses L = 0.155 um, the template has zr::pfet_l 0.15" [lindex $lines 0]]} $lines
    set lines [length::differences [dict create nfet 0.175 pfet 0.150]]
    expect {[string match "nfet:*0.175*zr::nfet_l 0.18" [lindex $lines 0]]} $lines
    expect_error "*no chosen length for the pfet*" { length::differences [dict create nfet 0.180] }
}

# model bins

case length/bins_from_kit {
    set sweep [length::sweep [length::lib_path]]
    expect {[dict get $sweep nfet] eq {150 155 160 165 170 175 180}} [dict get $sweep nfet]
    expect {[dict get $sweep pfet] eq {150 155 160 165 170 175 180}} [dict get $sweep pfet]
}

case length/bins_from_cases {
    set lib [length_case models.lib.spice]
    set bins [length::model_bins $lib good case_nfet]
    expect {$bins eq {{150 180 390 420} {150 180 360 390}}} $bins
    expect {[length::model_bins $lib nested case_nfet] eq $bins}
    expect {[length::legal_lengths $bins 360 5] eq {150 155 160 165 170 175 180}}
}

case length/bins_garbled_or_missing {
    set lib [length_case models.lib.spice]
    expect_error "*garbled.spice: lmax of model case_nfet__model.0 is '1.8e-O7', which is not a number*" { length::model_bins $lib garbled case_nfet }
    expect_error "*nolmax.spice: model case_nfet__model.0 of case_nfet gives no lmax*" { length::model_bins $lib nolmax case_nfet }
    expect_error "*defines case_nfet more than once*" { length::model_bins $lib twice case_nfet }
    expect_error "*has no .lib section ss*" { length::model_bins $lib ss case_nfet }
    expect_error "*defines no subcircuit case_pfet*" { length::model_bins $lib good case_pfet }
    expect_error "*nokit*is not there*" { length::model_bins [file join build tests length nokit sky130.lib.spice] tt case_nfet }
}

# a bin's ends are legal, and lengths stay on the grid
case length/legal_lengths_limits {
    expect {[length::legal_lengths {{150 180 360 390}} 390 5] eq {150 155 160 165 170 175 180}}
    expect_error "*no model bin holds W = 0.391 um*" { length::legal_lengths {{150 180 360 390}} 391 5 }
    expect_error "*no model bin holds W = 0.359 um*" { length::legal_lengths {{150 180 360 390}} 359 5 }
    expect {[length::legal_lengths {{152 168 360 390}} 360 5] eq {155 160 165}}
    expect {[length::covers {{150 180 420 550}} 420 180]}
    expect {![length::covers {{150 180 420 550}} 420 185]}
    expect {![length::covers {{150 180 420 550}} 415 150]}
}

# ngspice output

case length/read_currents {
    set values [length::read_currents [length_case currents_good.txt] {va#branch vb#branch}]
    expect {[dict get $values va#branch] == 1e-15}
    expect {[dict get $values vb#branch] == -2.5e-16}
    expect_error "*currents_good.txt has no vc#branch*" { length::read_currents [length_case currents_good.txt] {va#branch vc#branch} }
    expect_error "*currents_unparsed.txt:3: an unparsed line*" { length::read_currents [length_case currents_unparsed.txt] {va#branch} }
    expect_error "*currents_garbled.txt:2: va#branch has the value '1.0000x0e-15'*" { length::read_currents [length_case currents_garbled.txt] {va#branch} }
    expect_error "*currents_nan.txt:1: va#branch has the value 'nan'*" { length::read_currents [length_case currents_nan.txt] {vb#branch} }
    expect_error "*currents_twice.txt:2: va#branch is printed twice*" { length::read_currents [length_case currents_twice.txt] {va#branch} }
    expect_error "*nothing.txt is not there*" { length::read_currents [length_case nothing.txt] {va#branch} }
}

# a probe reads the current into the load, and the supply's own current has the other sense
case length/run_probe_sense {
    set folder [length_scratch probe]
    set results [length::run_decks [list [list $folder [read_case probe.spice] {vprobe#branch vsupply#branch}]]]
    expect {[dict get [lindex $results 0] vprobe#branch] == 1e-3}
    expect {[dict get [lindex $results 0] vsupply#branch] == -1e-3}
}

case length/run_failing_deck {
    set folder [length_scratch failing]
    expect_error "*failing: ngspice: *unknown subckt*" {
        length::run_decks [list [list $folder [read_case failing.spice] {v1#branch}]]
    }
}

case length/run_missing_measurement {
    set good [length_scratch good]
    set lacking [length_scratch lacking]
    expect_error "*lacking: *currents.txt has no vmissing#branch*" {
        length::run_decks [list [list $good [read_case probe.spice] {vprobe#branch}] [list $lacking [read_case probe.spice] {vprobe#branch vmissing#branch}]] 2
    }
}

case length/run_without_ngspice {
    set path $::env(PATH)
    set ::env(PATH) [file normalize [length_scratch empty_path]]
    unset -nocomplain ::auto_execs
    set outcome [catch { length::run_decks [list [list [length_scratch no_tool] [read_case probe.spice] {vprobe#branch}]] } message]
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs
    expect {$outcome == 1}
    expect {[string match "*ngspice is not on PATH*" $message]} $message
}

# terminal currents

case length/figures_balance {
    set circuit [length::off_circuit pfet special 150]
    set currents [dict create voff_pfet_special_150_pd#branch -10e-15 voff_pfet_special_150_pg#branch 0 \
        voff_pfet_special_150_ps#branch 8e-15 voff_pfet_special_150_pb#branch 2e-15]
    set figures [length::circuit_figures $circuit $currents]
    expect {abs([dict get $figures leakage] - 10e-15) < 1e-24}
    dict set currents voff_pfet_special_150_pb#branch -2e-15
    expect_error "*off_pfet_special_150 p: the terminal currents sum to*not zero*" { length::circuit_figures $circuit $currents }
    dict set currents voff_pfet_special_150_pb#branch 2e-15
    dict set currents voff_pfet_special_150_pg#branch 1e-9
    dict set currents voff_pfet_special_150_pd#branch [expr {-1e-9 - 10e-15}]
    expect_error "*off_pfet_special_150 p: a gate current of 1e-9 A*" { length::circuit_figures $circuit $currents }
    dict unset currents voff_pfet_special_150_ps#branch
    expect_error "*no current voff_pfet_special_150_ps#branch*" { length::circuit_figures $circuit $currents }
}

case length/sig3 {
    expect {[length::sig3 1554.08] eq "1550"}
    expect {[length::sig3 12.78] eq "12.8"}
    expect {[length::sig3 0.3723334] eq "0.372"}
    expect {[length::sig3 -40.6] eq "-40.6"}
    expect {[length::sig3 999.6] eq "1000"}
    expect {[length::sig3 9.996] eq "10.0"}
    expect {[length::sig3 0] eq "0"}
    expect {[length::fa 1.543835e-12] eq "1540"}
    expect_error "*'1.2.3' is not a number*" { length::sig3 1.2.3 }
}

# The leakage that the study reads from its 0 V sources, against the same device on its own supply and against
# the inner device's currents: channel, substrate, gate-induced drain leakage and the drain junction.
case length/hand_check_off_devices {
    set folder [length_scratch hand_check]
    set circuits [list [length::off_circuit nfet special 180] [length::off_circuit pfet special 180]]
    set deck [length::deck "length study hand check" tt_025C_1v80 $zr::gmin $circuits]
    set nfet [dict get $zr::models nfet special]
    set pfet [dict get $zr::models pfet special]
    set vdd [dict get $zr::corners tt_025C_1v80 vdd]
    set geometry "ad=0.0504 as=0.0504 pd=0.64 ps=0.64"
    set copies [list \
        "vcopyn copyn_d 0 $vdd" "xcopyn copyn_d 0 0 0 $nfet w=0.36 l=0.18 $geometry" \
        "vcopyp copyp_s 0 $vdd" "xcopyp 0 copyp_s copyp_s copyp_s $pfet w=0.36 l=0.18 $geometry" ""]
    set inner {}
    foreach {instance model} [list xoff_nfet_special_180_n $nfet xoff_pfet_special_180_p $pfet] {
        foreach parameter {id isub igidl ibd} {
            lappend inner "@m.$instance.m$model\[$parameter\]"
        }
    }
    set deck [string map [list ".control\n" "[join $copies \n]\n.control\n" \
        "print all > currents.txt\n" "print all > currents.txt\nprint [join $inner] > inner.txt\n"] $deck]
    set expected [concat [length::expected $circuits] {vcopyn#branch vcopyp#branch}]
    set currents [lindex [length::run_decks [list [list $folder $deck $expected]]] 0]
    set device [length::read_currents [file join $folder inner.txt] $inner]

    foreach circuit $circuits copy {vcopyn#branch vcopyp#branch} sense {1 -1} {
        set figures [length::circuit_figures $circuit $currents]
        set leakage [dict get $figures leakage]
        set role [string index [dict get $circuit name] 4]
        set drain [dict get $figures terminals ${role}d]
        set name [dict get $circuit name]
        set prefix "@m.x${name}_$role.m[expr {$role eq "n" ? $nfet : $pfet}]"
        set parts [expr {[dict get $device "$prefix\[id\]"] + [dict get $device "$prefix\[isub\]"] \
            + [dict get $device "$prefix\[igidl\]"] - [dict get $device "$prefix\[ibd\]"]}]
        set supply [expr {-[dict get $currents $copy]}]
        expect {$leakage > 0} "$name leaks $leakage A"
        expect {abs($leakage - $supply) <= 0.01 * $supply} "$name: $leakage A from the probes, $supply A on its own supply"
        expect {abs($sense * $drain - $parts) <= 0.01 * $parts} "$name: drain $drain A, inner parts $parts A"
        expect {abs($leakage - $parts) <= 0.01 * $parts} "$name: leakage $leakage A, inner parts $parts A"
    }

    # the off pfet's bulk current at L = 0.18 is its gate-induced drain leakage
    set figures [length::circuit_figures [lindex $circuits 1] $currents]
    set gidl [dict get $device "@m.xoff_pfet_special_180_p.m$pfet\[igidl\]"]
    expect {abs([dict get $figures terminals pb] - $gidl) <= 0.01 * $gidl} "bulk [dict get $figures terminals pb] A, GIDL $gidl A"
}

case length/usage {
    expect_error "usage:*" { length::main {} }
    expect_error "usage:*" { length::main {report -jobs 0} }
    expect_error "usage:*" { length::main {check -threads 2} }
}
