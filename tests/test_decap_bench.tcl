# the decap bench's deck and post script: on stand-in capacitors and resistors, and against the oxide capacitance
source tests/bench_runs.tcl
source benches/decap.tcl

proc decap_test_case {name} {
    return [file join tests cases decap $name]
}

proc decap_test_standins {name} {
    return [list ".param vdd=1.8" ".include [file normalize [decap_test_case $name]]"]
}

proc decap_test_read {path} {
    return [deck::read_file $path "the case"]
}

# the committed deck's quality limit, for a copy with another
proc decap_test_limit_text {limit} {
    return "gt $limit * abs("
}

proc decap_test_area {cell} {
    lassign [decap::footprint $cell] width height
    return [expr {$width * $height}]
}

# capacitance, not conductance or the admittance's magnitude

# At a quality of 2, the susceptance over 2 pi f is 10 fF, the conductance over 2 pi f 5 fF and the magnitude
# 11.18 fF. The check runs on a copy of the deck whose quality limit is 1, and the committed limit of 1000 does not
# print the figure and says why.
case decap_bench/capacitance_not_conductance {
    set deck [decap::deck zr_decap_4]
    set committed [decap_test_limit_text $decap::quality]
    expect {[string first $committed $deck] >= 0} "the deck holds no '$committed'"
    set lowered [string map [list $committed [decap_test_limit_text 1]] $deck]
    set results [bench_runs decap [list \
        [list lowered [bench_text $lowered [decap_test_standins parallel.spice]] {zr_decap_4_cap_ff hd_decap_4_cap_ff}] \
        [list committed [bench_text $deck [decap_test_standins parallel.spice]] {hd_decap_4_cap_ff}]]]

    set figure [dict get $results lowered values zr_decap_4_cap_ff]
    expect {[bench_near $figure 10 0.001]} "zr_decap_4_cap_ff = $figure, not 10 (11.18 would be the magnitude, 5 the conductance)"
    set figure [dict get $results lowered values hd_decap_4_cap_ff]
    expect {[bench_near $figure 10 0.001]} "hd_decap_4_cap_ff = $figure, not 10"

    set log [dict get $results committed log]
    foreach name {zr_decap_4_cap_ff zr_decap_4_density_ff_um2 zr_decap_4_density_ratio} {
        expect {$name ni [dict get $results committed printed]} "$name is printed for a quality of 2"
    }
    expect {[string match "*zr_decap_4_cap_ff not printed: its susceptance of * S is not above 1000 times its conductance of * S*" $log]} \
        "the log does not say why zr_decap_4_cap_ff is missing"
    expect {[string match "*zr_decap_4_density_ratio not printed: a capacitance of zr_decap_4 or hd_decap_4 is not printed*" $log]} \
        "the log does not say why the ratio is missing"
}

# just either side of the quality limit of 1000: 1010 is printed and 990 is not
case decap_bench/quality_limit_either_side {
    set cells {zr_decap_4 zr_decap_8}
    set run [bench_run decap quality [bench_text [decap::deck $cells] [decap_test_standins quality_limit.spice]] \
        {zr_decap_4_cap_ff hd_decap_4_cap_ff hd_decap_8_cap_ff zr_decap_4_density_ratio}]
    set figure [dict get $run values zr_decap_4_cap_ff]
    expect {[bench_near $figure 10 0.001]} "zr_decap_4_cap_ff = $figure at a quality of 1010"
    expect {"zr_decap_8_cap_ff" ni [dict get $run printed]} "zr_decap_8_cap_ff is printed at a quality of 990"
    expect {[string match "*zr_decap_8_cap_ff not printed: *" [dict get $run log]]} "the log does not say why zr_decap_8_cap_ff is missing"
}

# just either side of the peer floor of 1 fF: 1.01 fF is divided by and 0.99 fF is not
case decap_bench/peer_floor_either_side {
    set cells {zr_decap_4 zr_decap_8}
    set expected {zr_decap_4_density_ratio zr_decap_8_density_ff_um2 hd_decap_8_density_ff_um2 hd_decap_8_cap_ff}
    set run [bench_run decap floor [bench_text [decap::deck $cells] [decap_test_standins peer_floor.spice]] $expected]
    set values [dict get $run values]
    set want [expr {(2.0 / [decap_test_area zr_decap_4]) / (1.01 / [decap_test_area sky130_fd_sc_hd__decap_4])}]
    set figure [dict get $values zr_decap_4_density_ratio]
    expect {[bench_near $figure $want [expr {1e-4 * $want}]]} "zr_decap_4_density_ratio = $figure, not $want"
    expect {"zr_decap_8_density_ratio" ni [dict get $run printed]} "zr_decap_8_density_ratio is printed over 0.99 fF"
    expect {[string match "*zr_decap_8_density_ratio not printed: hd_decap_8 holds under 1 fF, so it is not divided by*" \
        [dict get $run log]]} "the log does not say why zr_decap_8_density_ratio is missing"
}

# the density ratio, ours over the peer's

# zr_decap_4 is denser than its peer and zr_decap_8 less dense, so a ratio taken upside down fails both
case decap_bench/density_ratio_both_orders {
    set cells {zr_decap_4 zr_decap_8}
    set run [bench_run decap orders [bench_text [decap::deck $cells] [decap_test_standins density_orders.spice]] \
        [decap::figures $cells]]
    set values [dict get $run values]
    set ratios [dict create]
    foreach {cell ours peer theirs} {zr_decap_4 15.0 sky130_fd_sc_hd__decap_4 10.0 zr_decap_8 20.0 sky130_fd_sc_hd__decap_8 40.0} {
        set density [expr {$ours / [decap_test_area $cell]}]
        set peer_density [expr {$theirs / [decap_test_area $peer]}]
        set figure [dict get $values ${cell}_density_ff_um2]
        expect {[bench_near $figure $density 1e-4]} "${cell}_density_ff_um2 = $figure, not $density"
        set figure [dict get $values [decap::tag $peer]_density_ff_um2]
        expect {[bench_near $figure $peer_density 1e-4]} "[decap::tag $peer]_density_ff_um2 = $figure, not $peer_density"
        set figure [dict get $values ${cell}_density_ratio]
        set want [expr {$density / $peer_density}]
        expect {[bench_near $figure $want [expr {1e-4 * $want}]]} "${cell}_density_ratio = $figure, not $want"
        dict set ratios $cell $figure
    }
    expect {[dict get $ratios zr_decap_4] > 1 && [dict get $ratios zr_decap_8] < 1} "the cases are not denser and less dense: $ratios"
}

# picking the hd decap of equal width in sites

case decap_bench/pick_equal_width_either_order {
    set ascending {sky130_fd_sc_hd__decap_3 3 sky130_fd_sc_hd__decap_4 4 sky130_fd_sc_hd__decap_8 8}
    set descending {sky130_fd_sc_hd__decap_8 8 sky130_fd_sc_hd__decap_4 4 sky130_fd_sc_hd__decap_3 3}
    foreach candidates [list $ascending $descending] {
        foreach {sites want} {4 sky130_fd_sc_hd__decap_4 8 sky130_fd_sc_hd__decap_8 3 sky130_fd_sc_hd__decap_3} {
            set picked [decap::pick_peer zr_decap_$sites $sites $candidates]
            expect {$picked eq $want} "$sites sites among {$candidates} picked $picked, not $want"
        }
    }
}

case decap_bench/pick_fails_without_one_peer {
    expect_error "zr_decap_5 is 5 sites wide, and no hd decap is (widths: 3, 4, 8)" {
        decap::pick_peer zr_decap_5 5 {sky130_fd_sc_hd__decap_8 8 sky130_fd_sc_hd__decap_3 3 sky130_fd_sc_hd__decap_4 4}
    }
    expect_error "zr_decap_4 is 4 sites wide, as are sky130_fd_sc_hd__decap_4 and other_decap_4, so its peer is not one cell" {
        decap::pick_peer zr_decap_4 4 {sky130_fd_sc_hd__decap_4 4 other_decap_4 4}
    }
}

# the peer that char/cells.tcl names must be the one picked
case decap_bench/picked_peer_held_to_the_table {
    expect_error "zr_decap_4: the hd decap of its width is other_decap_4, but char/cells.tcl names sky130_fd_sc_hd__decap_4" {
        decap::peer zr_decap_4 {sky130_fd_sc_hd__decap_8 8 other_decap_4 4}
    }
    expect {[decap::peer zr_decap_4 {sky130_fd_sc_hd__decap_8 8 sky130_fd_sc_hd__decap_4 4}] eq "sky130_fd_sc_hd__decap_4"}
}

# The kit's decap cells, counted in unithd sites from its LEF, and our decaps' peers from our LEF
case decap_bench/kit_decaps_and_peers {
    set decaps [decap::hd_decaps]
    foreach {cell sites} {sky130_fd_sc_hd__decap_3 3 sky130_fd_sc_hd__decap_4 4 sky130_fd_sc_hd__decap_8 8 sky130_fd_sc_hd__decap_12 12} {
        expect {[dict exists $decaps $cell] && [dict get $decaps $cell] == $sites} "the kit's $cell is not $sites sites: $decaps"
    }
    foreach cell [dict keys $decaps] {
        expect {[regexp {^sky130_fd_sc_hd__decap_\d+$} $cell]} "$cell is taken for an hd decap"
    }
    expect {[decap::peer zr_decap_4] eq "sky130_fd_sc_hd__decap_4"} "zr_decap_4's peer is [decap::peer zr_decap_4]"
    expect {[decap::peer zr_decap_8] eq "sky130_fd_sc_hd__decap_8"} "zr_decap_8's peer is [decap::peer zr_decap_8]"
}

# A width on the 5 nm grid but one grid step off a whole number of sites is refused
case decap_bench/sites_whole_number {
    expect {[lef_read::sites 1.84 0.46] == 4}
    expect {[lef_read::sites 3.680 0.460] == 8}
    foreach width {1.835 1.845} {
        expect_error "a width of $width um is * sites of 0.46 um, not a whole number" { lef_read::sites $width 0.46 }
    }
}

# failures

case decap_bench/missing_cell_fails {
    expect_error "zr_decap_16 is no cell with no logic (*)" { decap::deck zr_decap_16 }
    set message [expect_error "ngspice failed on missing*" {
        bench_run decap missing [bench_text [decap::deck zr_decap_4] [decap_test_standins missing_peer.spice]] {zr_decap_4_cap_ff}
    }]
    expect {[string match -nocase "*sky130_fd_sc_hd__decap_4*" $message]} "the failure does not name the missing subcircuit: $message"
    expect_error "*lef/zr_decap_4.lef has no MACRO zr_decap_8" { lef_read::macro lef/zr_decap_4.lef zr_decap_8 }
}

case decap_bench/garbled_lef_fails {
    expect_error "*lef_garbled.lef:5: SIZE of zr_decap_4 has '1.84x' where a number must be: SIZE 1.84x BY 2.380 ;" {
        lef_read::read [decap_test_case lef_garbled.lef]
    }
    expect_error "*lef_no_site.lef:5: zr_decap_4 has no SITE" { lef_read::read [decap_test_case lef_no_site.lef] }
    expect_error "*lef_two_sizes.lef:5: MACRO zr_decap_4 has a second SIZE: SIZE 1.845 BY 2.380 ;" { lef_read::read [decap_test_case lef_two_sizes.lef] }
}

# the committed deck

case decap_bench/committed_deck_is_generated {
    expect {[decap::read_deck] eq [decap::deck [decap::cells]]} \
        "benches/decap.sp is not what benches/decap.tcl writes (tclsh benches/decap.tcl)"
    set status [catch {exec tclsh benches/decap.tcl check 2>@1} output]
    expect {$status == 0} $output
}

# The committed deck on stand-ins of every cell prints every figure, with VPB held with VPWR, VNB and DIODE with
# VGND, and the base's floating node shunted.
case decap_bench/committed_deck_prints_every_figure {
    set cells [decap::cells]
    set run [bench_run decap every_cell [bench_text [decap::read_deck] [decap_test_standins every_cell.spice]] \
        [decap::figures $cells]]
    set values [dict get $run values]
    set capacitances {
        zr_base 1.5 zr_tap_1 2 hd_tapvpwrvgnd_1 3 zr_fill_1 4 hd_fill_1 5 zr_fill_2 6 hd_fill_2 7
        zr_decap_4 10 hd_decap_4 12 zr_decap_8 20 hd_decap_8 30 zr_diode_2 0.75 hd_diode_2 0.9
    }
    dict for {tag want} $capacitances {
        set figure [dict get $values ${tag}_cap_ff]
        expect {[bench_near $figure $want 0.0001]} "${tag}_cap_ff = $figure, not $want"
    }
    expect {[llength [dict get $run printed]] == [llength [decap::figures $cells]]} \
        "the deck printed [llength [dict get $run printed]] figures, not [llength [decap::figures $cells]]"
    foreach {cell peer} {zr_decap_4 sky130_fd_sc_hd__decap_4 zr_decap_8 sky130_fd_sc_hd__decap_8} {
        set want [expr {([dict get $capacitances $cell] / [decap_test_area $cell]) \
            / ([dict get $capacitances [decap::tag $peer]] / [decap_test_area $peer])}]
        set figure [dict get $values ${cell}_density_ratio]
        expect {[bench_near $figure $want [expr {1e-4 * $want}]]} "${cell}_density_ratio = $figure, not $want"
    }
}

# a decap against its gate area times the oxide capacitance

# The files that the .lib section of a process includes, in order
proc decap_test_lib_files {path process} {
    set files {}
    set inside 0
    foreach line [split [decap_test_read $path] \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.lib\s+(\S+)$} $line -> name]} {
            set inside [string equal $name $process]
            continue
        }
        if {$inside && [regexp -nocase {^\.endl} $line]} {
            return $files
        }
        if {$inside && [regexp -nocase {^\.include\s+"?([^"]+)"?$} $line -> file]} {
            lappend files [file join [file dirname $path] $file]
        }
    }
    error "$path has no section .lib $process"
}

# The model cards of a subcircuit's text, each name with a dict of its parameters
proc decap_test_cards {text} {
    set cards [dict create]
    set name ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.model\s+(\S+)\s+[np]mos\s*$} $line -> found]} {
            set name $found
            dict set cards $name [dict create]
            continue
        }
        if {$name eq ""} {
            continue
        }
        if {![regexp {^\+(.*)$} $line -> rest]} {
            set name ""
            continue
        }
        foreach {all key value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $rest] {
            dict set cards $name [string tolower $key] $value
        }
    }
    return $cards
}

# The oxide capacitance in fF/um2 of a MOS model of W x L um at a corner: epsrox times the vacuum permittivity over
# toxe, from the bin that holds W and L in the kit's combined models, as the kit's ngspice library reads them.
proc decap_test_oxide {model w l corner {kit ""}} {
    if {![dict exists $zr::corners $corner]} {
        error "no corner $corner in tech/zr_template.tcl ([join [dict keys $zr::corners] {, }])"
    }
    set kit [expr {$kit eq "" ? $zr::kit : $kit}]
    set library [deck::kit_path $kit libs.tech combined sky130.lib.spice]
    set process [dict get $zr::corners $corner process]

    set found {}
    foreach file [decap_test_lib_files $library $process] {
        set text [decap_test_read $file]
        set start [regexp -inline -indices -nocase "\n\\.subckt\\s+$model\\s" $text]
        if {[llength $start]} {
            lappend found $file [lindex $start 0 0]
        }
    }
    if {[llength $found] != 2} {
        error "the section $process of $library defines $model [expr {[llength $found] / 2}] times"
    }
    lassign $found file start
    set text [decap_test_read $file]
    set end [string first "\n.ends" $text $start]
    set body [string range $text $start $end]
    if {![regexp -nocase {\nM\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $body -> base]} {
        error "$file: $model holds no MOS device"
    }

    set bins {}
    dict for {name parameters} [decap_test_cards $body] {
        if {![string match -nocase $base.* $name]} {
            continue
        }
        foreach key {lmin lmax wmin wmax toxe epsrox} {
            if {![dict exists $parameters $key] || ![string is double -strict [dict get $parameters $key]]} {
                error "$file: $name has no number for $key"
            }
        }
        foreach key {lmin lmax wmin wmax} {
            set $key [expr {round([dict get $parameters $key] * 1e9)}]
        }
        set l_nm [expr {round($l * 1e3)}]
        set w_nm [expr {round($w * 1e3)}]
        if {$lmin <= $l_nm && $l_nm < $lmax && $wmin <= $w_nm && $w_nm < $wmax} {
            lappend bins $name $parameters
        }
    }
    if {[llength $bins] != 2} {
        error "$file: [expr {[llength $bins] / 2}] bins of $model hold W = $w and L = $l um"
    }
    set parameters [lindex $bins 1]
    return [expr {[dict get $parameters epsrox] * 8.8541878128e-12 / [dict get $parameters toxe] * 1e3}]
}

# The MOS devices and capacitors of a flat subcircuit: {devices capacitors}, each device {model w l}, each
# capacitor {node node farads}
proc decap_test_netlist {path cell} {
    lassign [decap::subcircuit $path $cell] ports lines
    set devices {}
    set capacitors {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x} [lindex $words 0]] && [string match *fet* [lindex $words 5]]} {
            set parameters [dict create]
            foreach word [lrange $words 6 end] {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    dict set parameters [string tolower $key] $value
                }
            }
            foreach key {w l} {
                if {![dict exists $parameters $key] || ![string is double -strict [dict get $parameters $key]]} {
                    error "$path: [lindex $words 0] has no number for $key: $line"
                }
            }
            lappend devices [list [lindex $words 5] [dict get $parameters w] [dict get $parameters l]]
        } elseif {[regexp -nocase {^c} [lindex $words 0]]} {
            if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
                error "$path: an unparsed capacitor: $line"
            }
            lappend capacitors [lrange $words 1 3]
        }
    }
    return [list $devices $capacitors]
}

# The gate area times the oxide capacitance at tt_025C_1v80, plus the extracted wiring capacitors between the
# VPWR and VPB side and the VGND and VNB side, in fF
proc decap_test_hand {path cell} {
    lassign [decap_test_netlist $path $cell] devices capacitors
    if {[llength $devices] != 2} {
        error "$path: $cell holds [llength $devices] MOS devices, not the decap's two"
    }
    set gates 0.0
    foreach device $devices {
        lassign $device model w l
        set gates [expr {$gates + $w * $l * [decap_test_oxide $model $w $l tt_025C_1v80]}]
    }
    set wiring 0.0
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        if {($a in {VPWR VPB}) != ($b in {VPWR VPB})} {
            set wiring [expr {$wiring + $farads * 1e15}]
        }
    }
    return [list $gates $wiring]
}

# Tolerance 10%: in the kit's models the inversion charge sits below the oxide (capmod 2) and the gate's CV
# length is shorter than drawn, which put zr_decap_4 3.3% and hd decap_4 3.6% under the hand figure at tt in this
# case's run, while a factor of 2 or a lost device (the nfet is 38% of zr_decap_4) lies far outside.
case decap_bench/decap_against_oxide {
    lassign [bench_extracted {zr_decap_4 sky130_fd_sc_hd__decap_4}] ours theirs
    set corner [dict get $zr::corners tt_025C_1v80]
    set header [list ".lib [ngspice::lib_path] [dict get $corner process]" ".option gmin=$zr::gmin" \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]" ".include $ours" ".include $theirs"]
    set run [bench_run decap oxide [bench_text [decap::deck zr_decap_4] $header] {zr_decap_4_cap_ff hd_decap_4_cap_ff}]
    foreach {cell path} [list zr_decap_4 $ours sky130_fd_sc_hd__decap_4 $theirs] {
        lassign [decap_test_hand $path $cell] gates wiring
        set want [expr {$gates + $wiring}]
        set figure [dict get $run values [decap::tag $cell]_cap_ff]
        expect {abs($figure - $want) <= 0.1 * $want} \
            "[decap::tag $cell]_cap_ff = $figure fF, the gates $gates fF and the wiring $wiring fF"
        puts "      [decap::tag $cell]: [format %.4f $figure] fF measured, [format %.4f $gates] fF of gate area times Cox\
            and [format %.4f $wiring] fF of wiring, [format %+.1f [expr {100 * ($figure / $want - 1)}]]%"
    }
}

# the oxide capacitance as the models give it: toxe 4.148 nm for the nfet, 4.23 nm for the hvt pfet
case decap_bench/oxide_from_the_models {
    set nfet [decap_test_oxide sky130_fd_pr__nfet_01v8 0.47 1 tt_025C_1v80]
    set pfet [decap_test_oxide sky130_fd_pr__pfet_01v8_hvt 0.64 1 ss_100C_1v60]
    expect {[bench_near $nfet [expr {3.9 * 8.8541878128e-3 / 4.148e-3}] 1e-4]} "the nfet's Cox is $nfet fF/um2"
    expect {[bench_near $pfet [expr {3.9 * 8.8541878128e-3 / 4.23e-3}] 1e-4]} "the pfet's Cox is $pfet fF/um2"
}

# a kit or corner that does not exist, for the bench's kit files and the hand figure's models
case decap_bench/unknown_kit_and_corner_fail {
    expect_error "the kit nokit is not in *" { deck::hd_lef nokit }
    expect_error "the kit nokit is not in *" { decap_test_oxide sky130_fd_pr__nfet_01v8 0.47 1 tt_025C_1v80 nokit }
    expect_error "no corner xx_100C_1v60 in tech/zr_template.tcl (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95)" {
        decap_test_oxide sky130_fd_pr__nfet_01v8 0.47 1 xx_100C_1v60
    }
}

# the diodes' junction area

# 0.7 x 0.9 um of N diffusion, and the extracted zr_diode_2 against the template's rectangle
case decap_bench/junction_hand {
    set area [decap::junction_area [decap_test_case diode_hand.spice] zr_diode_2]
    expect {[bench_near $area [expr {0.7 * 0.9}] 1e-9]} "the stand-in diode reads $area um2, not 0.63"

    lassign [bench_extracted zr_diode_2] path
    lassign $zr::diode_ndiff x1 y1 x2 y2
    set want [expr {($x2 - $x1) * ($y2 - $y1)}]
    set area [decap::junction_area $path zr_diode_2]
    expect {[bench_near $area $want 1e-6]} "the extracted zr_diode_2 reads $area um2, its drawn diffusion $want um2"
}

case decap_bench/junction_wrong_nodes_fail {
    set path [decap_test_case diode_wrong_nodes.spice]
    expect_error "*: zr_diode_2: the diode X0 is on VGND and DIODE, not from VNB to DIODE" { decap::junction_area $path zr_diode_2 }
    expect_error "*: sky130_fd_sc_hd__diode_2: the diode X0 is on DIODE and VNB, not from VNB to DIODE" {
        decap::junction_area $path sky130_fd_sc_hd__diode_2
    }
    expect_error "*: zr_diode_2: X1 on DIODE is a sky130_fd_pr__diode_pd2nw_05v5, which is no sky130_fd_pr__diode_pw2nd_05v5" {
        decap::junction_area [decap_test_case diode_other_model.spice] zr_diode_2
    }
}

case decap_bench/junction_two_summed {
    set path [decap_test_case diode_two.spice]
    set area [decap::junction_area $path zr_diode_2]
    expect {[bench_near $area 0.55 1e-9]} "two diodes of 0.3 and 0.25 um2 read $area um2"
    set area [decap::junction_area $path sky130_fd_sc_hd__diode_2]
    expect {[bench_near $area 0.4 1e-9]} "0.2 um2 with m=2 reads $area um2"
}

case decap_bench/junction_garbled_fails {
    expect_error "*: zr_diode_2: the diode X0 has the area '0.4x', which is no positive number of um2" {
        decap::junction_area [decap_test_case diode_garbled.spice] zr_diode_2
    }
    expect_error "*has no .subckt sky130_fd_sc_hd__diode_2" {
        decap::junction_area [decap_test_case diode_garbled.spice] sky130_fd_sc_hd__diode_2
    }
}

# the post script as signoff runs it: {status stdout stderr}
proc decap_test_post {folder} {
    set out [file join $folder post.out]
    set err [file join $folder post.err]
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh benches/decap_post.tcl >$out 2>$err}]
    return [list $status [string trim [decap_test_read $out]] [string trim [decap_test_read $err]]]
}

proc decap_test_post_folder {name netlists} {
    set folder [file normalize [scratch decap $name]]
    set handle [open [file join $folder cells.spice] w]
    foreach netlist $netlists {
        puts $handle $netlist
    }
    close $handle
    return $folder
}

case decap_bench/post_prints_both_diodes {
    set folder [decap_test_post_folder post_both [list [decap_test_read [decap_test_case diode_two.spice]]]]
    lassign [decap_test_post $folder] status out err
    expect {$status == 0} "the post script failed: $err"
    expect {$out eq "zr_diode_2_junction_um2 = 0.55\nhd_diode_2_junction_um2 = 0.4"} "the post script printed: $out"
}

case decap_bench/post_missing_cell_fails {
    set folder [decap_test_post_folder post_missing [list [decap_test_read [decap_test_case diode_hand.spice]]]]
    lassign [decap_test_post $folder] status out err
    expect {$status != 0} "the post script passed without sky130_fd_sc_hd__diode_2"
    expect {[string match "decap_post: */cells.spice has no .subckt sky130_fd_sc_hd__diode_2" $err]} "the post script said: $err"

    set folder [file normalize [scratch decap post_empty]]
    lassign [decap_test_post $folder] status out err
    expect {$status != 0 && [string match "decap_post: */cells.spice is not there*" $err]} "with no netlist the post script said: $err"
}

# An area larger than the cell is not in um2: just under zr_diode_2's LEF area passes, just over fails
case decap_bench/post_area_bound_either_side {
    set cell_area [decap_test_area zr_diode_2]
    set outcomes [dict create]
    set peer "X0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.64 area=0.4347"
    foreach {name area} [list under [expr {$cell_area - 0.0001}] over [expr {$cell_area + 0.0001}]] {
        set netlist ".subckt zr_diode_2 DIODE VGND VNB VPB VPWR\nX0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=$area\n.ends\n"
        append netlist ".subckt sky130_fd_sc_hd__diode_2 DIODE VGND VNB VPB VPWR\n$peer\n.ends"
        dict set outcomes $name [decap_test_post [decap_test_post_folder post_$name [list $netlist]]]
    }
    lassign [dict get $outcomes under] status out err
    expect {$status == 0 && [string match "zr_diode_2_junction_um2 = *" $out]} "just under the cell's area: $err"
    lassign [dict get $outcomes over] status out err
    expect {$status != 0 && [string match "*so its area is not in um2" $err]} "just over the cell's area: $status $out $err"
}
