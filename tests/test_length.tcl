# device length study
source studies/length/length.tcl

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
    expect {[llength [length::differences [dict create nfet 0.170 pfet 0.150]]] == 0}
    set lines [length::differences [dict create nfet 0.170 pfet 0.155]]
    expect {[llength $lines] == 1}
    expect {[string match "pfet: the study chooses L = 0.155 um, the template has zr::pfet_l 0.15" [lindex $lines 0]]} $lines
    set lines [length::differences [dict create nfet 0.175 pfet 0.150]]
    expect {[string match "nfet:*0.175*zr::nfet_l 0.17" [lindex $lines 0]]} $lines
    expect_error "*no chosen length for the pfet*" { length::differences [dict create nfet 0.170] }
}

# contacts at the base's pitch

# at 0.69 um, (0.69 - L) / 2 is on the 0.005 um grid for L = 0.170 and 5 nm either side is not
case length/drawable_limits {
    foreach l {150 160 170 180} {
        expect {[length::drawable $l 690]} "L = $l nm"
    }
    foreach l {155 165 175 185} {
        expect {![length::drawable $l 690]} "L = $l nm"
    }
    expect {[length::drawable 680 690]}
    expect {![length::drawable 685 690]}
    expect_error "*L = 0.690 um does not fit a contacted pitch of 0.690 um*" { length::drawable 690 690 }
    expect_error "*L = 0.000 um does not fit*" { length::drawable 0 690 }
}

# 0.175 leaks least but is off the grid, so 0.170 is picked, in either order of the lengths
case length/choose_drops_off_grid_both_orders {
    set leakage [dict create 0.170 [at_corners 2e-15 2e-15 2e-15] 0.175 [at_corners 1e-15 1e-15 1e-15]]
    set picked [length::choose $leakage $length_corners 690 5]
    expect {[dict get $picked l] eq "0.170"}
    expect {[dict get $picked dropped] eq "0.175"}
    expect {[dict get $picked worst] == 1.0}
    expect {![dict exists $picked ratios 0.175]}
    set leakage [dict create 0.175 [at_corners 1e-15 1e-15 1e-15] 0.170 [at_corners 2e-15 2e-15 2e-15]]
    expect {[dict get [length::choose $leakage $length_corners 690 5] l] eq "0.170"}
}

# between two lengths on the grid the better one is picked, whichever it is and in either order
case length/choose_on_grid_both_orders {
    set low [at_corners 1e-15 1e-15 1e-15]
    set high [at_corners 3e-15 3e-15 3e-15]
    expect {[dict get [length::choose [dict create 0.160 $low 0.170 $high 0.165 $low] $length_corners 690 5] l] eq "0.160"}
    expect {[dict get [length::choose [dict create 0.170 $high 0.160 $low] $length_corners 690 5] l] eq "0.160"}
    expect {[dict get [length::choose [dict create 0.160 $high 0.170 $low] $length_corners 690 5] l] eq "0.170"}
    expect {[dict get [length::choose [dict create 0.170 $low 0.160 $high] $length_corners 690 5] l] eq "0.170"}
    expect {[dict get [length::choose [dict create 0.160 $high 0.170 $low 0.165 $low] $length_corners 690 5] dropped] eq "0.165"}
}

case length/choose_nothing_drawable_or_garbled {
    expect_error "*no length of 0.155 0.175 um keeps the contacts on the 0.005 um grid at a 0.690 um pitch*" {
        length::choose [dict create 0.175 [at_corners 1e-15 1e-15 1e-15] 0.155 [at_corners 1e-15 1e-15 1e-15]] $length_corners 690 5
    }
    expect_error "*length 'short' is not a positive number*" {
        length::choose [dict create short [at_corners 1e-15 1e-15 1e-15]] $length_corners 690 5
    }
    expect_error "*no lengths*" { length::choose {} $length_corners 690 5 }
}

# Source and drain take half of an interior column at 0.69 um: at L = 0.17 each side is 0.26 um long,
# so 0.36 x 0.26 = 0.0936 um2 and 0.36 + 2 x 0.26 = 0.88 um.
case length/device_geometry {
    set device [length::device nfet special 170 {d vdd g gnd s gnd b gnd}]
    foreach {key value} {w 0.36 l 0.17 ad 0.0936 as 0.0936 pd 0.88 ps 0.88} {
        expect {abs([dict get $device $key] - $value) < 1e-9} "$key = [dict get $device $key], expected $value from the geometry"
    }
    set device [length::device pfet regular 150 {d gnd g vdd s vdd b vdd}]
    foreach {key value} {w 0.42 l 0.15 ad 0.1134 as 0.1134 pd 0.96 ps 0.96} {
        expect {abs([dict get $device $key] - $value) < 1e-9} "$key = [dict get $device $key], expected $value from the geometry"
    }
}

# model bins

# the cards' bins, lmax included; ngspice refuses L = 0.18 (length/probe_kit_lmax)
case length/bins_from_kit {
    set candidates [length::candidates [ngspice::lib_path]]
    expect {[dict get $candidates nfet] eq {150 155 160 165 170 175 180}} [dict get $candidates nfet]
    expect {[dict get $candidates pfet] eq {150 155 160 165 170 175 180}} [dict get $candidates pfet]
}

case length/bins_from_cases {
    set lib [length_case models.lib.spice]
    set bins [length::model_bins $lib good case_nfet]
    expect {$bins eq {{150 180 390 420} {150 180 360 390}}} $bins
    expect {[length::model_bins $lib nested case_nfet] eq $bins}
    expect {[length::bin_lengths $bins 360 5] eq {150 155 160 165 170 175 180}}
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

# a bin's ends are candidates for the probe, and lengths stay on the grid
case length/bin_lengths_limits {
    expect {[length::bin_lengths {{150 180 360 390}} 390 5] eq {150 155 160 165 170 175 180}}
    expect_error "*no model bin holds W = 0.391 um*" { length::bin_lengths {{150 180 360 390}} 391 5 }
    expect_error "*no model bin holds W = 0.359 um*" { length::bin_lengths {{150 180 360 390}} 359 5 }
    expect {[length::bin_lengths {{152 168 360 390}} 360 5] eq {155 160 165}}
    expect {[length::bin_lengths {{200 250 360 390} {150 180 360 390}} 360 5] eq {150 155 160 165 170 175 180 200 205 210 215 220 225 230 235 240 245 250}}
}

# ngspice output

case ngspice/read_values {
    set values [ngspice::read_values [length_case currents_good.txt] {va#branch vb#branch}]
    expect {[dict get $values va#branch] == 1e-15}
    expect {[dict get $values vb#branch] == -2.5e-16}
    expect_error "*currents_good.txt has no vc#branch*" { ngspice::read_values [length_case currents_good.txt] {va#branch vc#branch} }
    expect_error "*currents_unparsed.txt:3: an unparsed line*" { ngspice::read_values [length_case currents_unparsed.txt] {va#branch} }
    expect_error "*currents_garbled.txt:2: va#branch has the value '1.0000x0e-15'*" { ngspice::read_values [length_case currents_garbled.txt] {va#branch} }
    expect_error "*currents_nan.txt:1: va#branch has the value 'nan'*" { ngspice::read_values [length_case currents_nan.txt] {vb#branch} }
    expect_error "*currents_twice.txt:2: va#branch is printed twice*" { ngspice::read_values [length_case currents_twice.txt] {va#branch} }
    expect_error "*nothing.txt is not there*" { ngspice::read_values [length_case nothing.txt] {va#branch} }
}

# a probe reads the current into the load, and the supply's own current has the other sense
case length/run_probe_sense {
    set folder [scratch length probe]
    set results [ngspice::run [list [list $folder [read_case probe.spice] {vprobe#branch vsupply#branch}]]]
    expect {[dict get [lindex $results 0] vprobe#branch] == 1e-3}
    expect {[dict get [lindex $results 0] vsupply#branch] == -1e-3}
}

# the kit's ngspice settings

case length/kit_settings {
    expect {[ngspice::kit_settings [length_case spinit_good]] eq {{set ngbehavior=hsa} {set ng_nomodcheck}}}
    expect {[ngspice::kit_settings [ngspice::spinit_path]] eq {{set ngbehavior=hsa} {set ng_nomodcheck}}} [ngspice::kit_settings [ngspice::spinit_path]]
    expect_error "*spinit_unparsed:3: an unparsed line: ngbehavior hsa*" { ngspice::kit_settings [length_case spinit_unparsed] }
    expect_error "*spinit_nobehavior sets no ngbehavior*" { ngspice::kit_settings [length_case spinit_nobehavior] }
    expect_error "*nokit*spinit are not there*" { ngspice::kit_settings [file join build tests length nokit spinit] }
}

case length/kit_settings_missing {
    set saved $::env(PDK_ROOT)
    unset -nocomplain ngspice::settings
    set ::env(PDK_ROOT) [file normalize [scratch length nokit]]
    set outcome [catch { ngspice::run [list [list [scratch length no_settings] [read_case probe.spice] {vprobe#branch}]] } message]
    set ::env(PDK_ROOT) $saved
    unset -nocomplain ngspice::settings
    expect {$outcome == 1}
    expect {[string match "*ngspice/spinit are not there*" $message]} $message
}

# every run folder's .spiceinit holds the kit's settings and one thread
case length/spiceinit_from_kit {
    set folder [scratch length spiceinit]
    ngspice::run [list [list $folder [read_case probe.spice] {vprobe#branch}]]
    set handle [open [file join $folder .spiceinit]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    expect {$lines eq [concat [ngspice::kit_settings [ngspice::spinit_path]] {{set num_threads=1}}]} $lines
    set handle [open [file join $folder ngspice.log]]
    set log [read $handle]
    close $handle
    expect {[string match "*Compatibility modes selected: hs a*" $log]} "ngspice did not report the hsa mode"
}

# model probes

proc probe_device {l_nm {w 0.36}} {
    return [dict create type nfet model case_nfet w $w l_nm $l_nm]
}

# Bins of case_nfet at W = 0.36 run 0.150 to 0.180 and 0.200 to 0.250 um. ngspice in the kit's mode refuses each
# bin's lmax and what lies outside every bin, and it refuses W = wmax too.
case length/probe_bin_ends {
    set folder [scratch length probe_ends]
    set groups {}
    foreach l {145 150 175 180 195 200 245 250} {
        lappend groups [list [file join $folder $l] probe [dict create a [probe_device $l]]]
    }
    lappend groups [list [file join $folder wmax] probe [dict create a [probe_device 170 0.39]]]
    lassign [length::probe [length_case binning.lib.spice] $groups] results decks
    set refused {}
    foreach group $groups result $results {
        if {[dict get $result a] ne ""} {
            lappend refused [file tail [lindex $group 0]]
            expect {[dict get $result a] eq "ngspice: could not find a valid modelname"} [dict get $result a]
        }
    }
    expect {$refused eq {145 180 195 250 wmax}} $refused
    expect {$decks == 9} $decks
}

# a refused group runs again one device a deck, and the refusal falls on its device, in either order
case length/probe_split_both_orders {
    set folder [scratch length probe_split]
    set groups [list         [list [file join $folder first] probe [dict create a [probe_device 175] b [probe_device 180]]]         [list [file join $folder second] probe [dict create a [probe_device 180] b [probe_device 175]]]         [list [file join $folder both] probe [dict create a [probe_device 170] b [probe_device 160]]]]
    lassign [length::probe [length_case binning.lib.spice] $groups] results decks
    expect {[dict get [lindex $results 0] a] eq "" && [dict get [lindex $results 0] b] ne ""} [lindex $results 0]
    expect {[dict get [lindex $results 1] a] ne "" && [dict get [lindex $results 1] b] eq ""} [lindex $results 1]
    expect {[dict get [lindex $results 2] a] eq "" && [dict get [lindex $results 2] b] eq ""} [lindex $results 2]
    expect {$decks == 7} $decks
}

# without the kit's hsa mode the same ngspice takes L = lmax into the bin, which is why the settings matter
case length/probe_without_kit_mode {
    set folder [scratch length probe_plain]
    set saved [ngspice::settings]
    set ngspice::settings {{set ng_nomodcheck}}
    set outcome [catch {
        length::probe [length_case binning.lib.spice] [list [list [file join $folder 180] probe [dict create a [probe_device 180]]]]
    } message]
    set ngspice::settings $saved
    expect {$outcome == 0} $message
    expect {[dict get [lindex $message 0 0] a] eq ""} $message
}

# a deck that fails for any other reason than a missing model is an error, never a refusal
case length/probe_other_failure {
    set folder [scratch length probe_fails]
    set device [dict create type nfet model zr_no_such_cell w 0.36 l_nm 170]
    expect_error "*probe_fails/one: ngspice: *unknown subckt*" {
        length::probe [length_case binning.lib.spice] [list [list [file join $folder one] probe [dict create a $device b [probe_device 170]]]]
    }
    expect_error "*a probe with no devices*" { length::probe [length_case binning.lib.spice] [list [list [file join $folder none] probe {}]] }
}

case length/refusal {
    expect {[length::refusal "Error on line 8 or its substitute:\n  m.xa.mcase_nfet vdd 0 0 0\ncould not find a valid modelname\n"] eq "ngspice: could not find a valid modelname"}
    expect {[length::refusal "Error: unknown subckt: x1 a 0 zr_no_such_cell\n"] eq ""}
    expect {[length::refusal ""] eq ""}
}

# The sweep on the case library, as one corner: the special model keeps every length but each bin's lmax, and
# the regular one at W = 0.39 um (wmax) has no model at any length, so it is left out and each refusal is listed.
case length/sweep_cases {
    set saved [list $zr::corners $zr::models $zr::special_below_w $length::build]
    set zr::corners {c1 {process probe vdd 1.80 temp 25}}
    set zr::models {nfet {special case_nfet regular case_nfet} pfet {special case_nfet regular case_nfet}}
    set zr::special_below_w 0.39
    set length::build [scratch length sweep]
    set outcome [catch { length::sweep [length_case binning.lib.spice] } sweep]
    lassign $saved zr::corners zr::models zr::special_below_w length::build
    expect {$outcome == 0} $sweep
    set kept {150 155 160 165 170 175 200 205 210 215 220 225 230 235 240 245}
    foreach type {nfet pfet} {
        expect {[dict get $sweep lengths $type special] eq $kept} [dict get $sweep lengths $type special]
        expect {[dict get $sweep lengths $type regular] eq {}} [dict get $sweep lengths $type regular]
    }
    set refused [lmap refusal [dict get $sweep refused] {lrange $refusal 0 3}]
    expect {[llength $refused] == 2 * (2 + 18)} [llength $refused]
    expect {[lsearch -exact $refused {nfet special 180 c1}] >= 0}
    expect {[lsearch -exact $refused {pfet special 250 c1}] >= 0}
    expect {[lsearch -exact $refused {pfet special 175 c1}] < 0}
    expect {[lsearch -exact $refused {nfet regular 150 c1}] >= 0}
    expect {[dict get $sweep probe_decks] == 18 + 18 * 4} [dict get $sweep probe_decks]
}

# the special nfet of the kit at W = 0.36 um: ngspice in the kit's mode refuses its bin's lmax, 0.18 um
case length/probe_kit_lmax {
    set folder [scratch length probe_kit]
    set model [dict get $zr::models nfet special]
    set groups {}
    foreach l {175 180} {
        lappend groups [list [file join $folder $l] tt [dict create a [dict create type nfet model $model w 0.36 l_nm $l]]]
    }
    lassign [length::probe [ngspice::lib_path] $groups] results
    expect {[dict get [lindex $results 0] a] eq ""} [lindex $results 0]
    expect {[dict get [lindex $results 1] a] eq "ngspice: could not find a valid modelname"} [lindex $results 1]
}

case length/run_failing_deck {
    set folder [scratch length failing]
    expect_error "*failing: ngspice: *unknown subckt*" {
        ngspice::run [list [list $folder [read_case failing.spice] {v1#branch}]]
    }
}

case length/run_missing_measurement {
    set good [scratch length good]
    set lacking [scratch length lacking]
    expect_error "*lacking: *values.txt has no vmissing#branch*" {
        ngspice::run [list [list $good [read_case probe.spice] {vprobe#branch}] [list $lacking [read_case probe.spice] {vprobe#branch vmissing#branch}]] 2
    }
}

case length/run_without_ngspice {
    set path $::env(PATH)
    set ::env(PATH) [file normalize [scratch length empty_path]]
    unset -nocomplain ::auto_execs
    set outcome [catch { ngspice::run [list [list [scratch length no_tool] [read_case probe.spice] {vprobe#branch}]] } message]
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
    set folder [scratch length hand_check]
    set circuits [list [length::off_circuit nfet special 170] [length::off_circuit pfet special 170]]
    set deck [length::deck "length study hand check" tt_025C_1v80 $zr::gmin $circuits]
    set nfet [dict get $zr::models nfet special]
    set pfet [dict get $zr::models pfet special]
    set vdd [dict get $zr::corners tt_025C_1v80 vdd]
    set geometry "ad=0.0936 as=0.0936 pd=0.88 ps=0.88"
    set copies [list \
        "vcopyn copyn_d 0 $vdd" "xcopyn copyn_d 0 0 0 $nfet w=0.36 l=0.17 $geometry" \
        "vcopyp copyp_s 0 $vdd" "xcopyp 0 copyp_s copyp_s copyp_s $pfet w=0.36 l=0.17 $geometry" ""]
    set inner {}
    foreach {instance model} [list xoff_nfet_special_170_n $nfet xoff_pfet_special_170_p $pfet] {
        foreach parameter {id isub igidl ibd} {
            lappend inner "@m.$instance.m$model\[$parameter\]"
        }
    }
    set deck [string map [list ".control\n" "[join $copies \n]\n.control\n" \
        "print all > values.txt\n" "print all > values.txt\nprint [join $inner] > inner.txt\n"] $deck]
    set expected [concat [length::expected $circuits] {vcopyn#branch vcopyp#branch}]
    set currents [lindex [ngspice::run [list [list $folder $deck $expected]]] 0]
    set device [ngspice::read_values [file join $folder inner.txt] $inner]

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

    # the off pfet's bulk current at L = 0.17 is its gate-induced drain leakage
    set figures [length::circuit_figures [lindex $circuits 1] $currents]
    set gidl [dict get $device "@m.xoff_pfet_special_170_p.m$pfet\[igidl\]"]
    expect {abs([dict get $figures terminals pb] - $gidl) <= 0.01 * $gidl} "bulk [dict get $figures terminals pb] A, GIDL $gidl A"
}

case length/usage {
    expect_error "usage:*" { length::main {} }
    expect_error "usage:*" { length::main {report -jobs 0} }
    expect_error "usage:*" { length::main {check -threads 2} }
}
