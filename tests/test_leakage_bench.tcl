# the leakage bench's deck: on stand-in resistors whose currents follow from Ohm's law, and against lone devices
source tests/bench_runs.tcl
source benches/leakage.tcl

proc leakage_case {name} {
    return [file join tests cases leakage $name]
}

proc bench_standins {cells_file} {
    return [list ".param vdd=1.8" ".include [file normalize $cells_file]"]
}

# Stand-in supply nodes at 1.8 V carry the shunt's 1.8 V / 1e19 ohm = 0.00018 fA each, so a figure of VPWR and VPB
# holds 0.00036 fA more than Ohm's law gives.
set standin_share 0.00036

# the deck for zr_base and zr_tap_1 alone

# 1.8 V across 1.8e14 ohm is 10 fA and across 3.6e14 ohm 5 fA, plus the shunts on the two supply nodes. The tap's
# peer draws its VPWR node's shunt alone.
case leakage_bench/hand_currents {
    set netlists [list [leakage_case resistors.spice]]
    set run [bench_run leakage hand [bench_text [leakage::deck {zr_base zr_tap_1} $netlists] [bench_standins [leakage_case resistors.spice]]] \
        [leakage::figures {zr_base zr_tap_1} $netlists]]
    set base [dict get $run values zr_base_fa]
    expect {abs($base - 15.00036) < 0.001} "zr_base_fa = $base, not 15.00036"
    set tap [dict get $run values zr_tap_1_fa]
    expect {abs($tap - 1.00018) < 0.0001} "zr_tap_1_fa = $tap, not 1.00018"
    set peer [dict get $run values zr_tap_1_peer_fa]
    expect {abs($peer - 0.00018) < 1e-6} "zr_tap_1_peer_fa = $peer, not 0.00018"
}

# current that leaves VPWR and returns through VPB is no supply current
case leakage_bench/supplies_summed {
    set netlists [list [leakage_case between_supplies.spice]]
    set run [bench_run leakage between [bench_text [leakage::deck {zr_base zr_tap_1} $netlists] [bench_standins [leakage_case between_supplies.spice]]] \
        [leakage::figures {zr_base zr_tap_1} $netlists]]
    expect {[dict get $run values zr_base_fa] < 0.001} "zr_base_fa = [dict get $run values zr_base_fa]"
}

case leakage_bench/missing_cell_fails {
    expect_error "ngspice failed on missing*" {
        bench_run leakage missing [bench_text [leakage::deck {zr_base zr_tap_1}] [bench_standins [leakage_case nothing.spice]]] \
            [leakage::figures {zr_base zr_tap_1}]
    }
}

# the shunts' share, measured by the second pass: two supply nodes at 1.8 V, and the tap's one
case leakage_bench/shunt_share {
    set netlists [list [leakage_case resistors.spice]]
    set run [bench_run leakage share [bench_text [leakage::deck {zr_base zr_tap_1} $netlists] [bench_standins [leakage_case resistors.spice]]] \
        [leakage::figures {zr_base zr_tap_1} $netlists]]
    set base [dict get $run values zr_base_shunt_fa]
    expect {abs($base - $standin_share) < 1e-6} "zr_base_shunt_fa = $base, not $standin_share"
    set tap [dict get $run values zr_tap_1_shunt_fa]
    expect {abs($tap - 0.00018) < 1e-6} "zr_tap_1_shunt_fa = $tap, not 0.00018"
}

# margins

# The stand-ins' currents in fA at 1.8 V: a constant, and one current for each input while it is low, as
# tests/cases/leakage/margins.spice draws them.
set margin_currents {
    zr_inv_2 {ours {5 {A 10}} peer {10 {A 30}}}
    zr_nand2_1 {ours {5 {A 20 B 10}} peer {10 {A 10 B 5}}}
    zr_aoi21_1 {ours {5 {A1 10 A2 20 B1 5}} peer {30 {A1 20 A2 5 B1 10}}}
}

proc bench_ohm_fa {currents state} {
    lassign $currents total inputs
    dict for {input value} $state {
        if {!$value} {
            set total [expr {$total + [dict get $inputs $input]}]
        }
    }
    return $total
}

# Each cell's least margin comes in another place: zr_inv_2's in its last state, zr_nand2_1's in its first (and
# below zero), zr_aoi21_1's in state 101. Every other state's margin is larger.
case leakage_bench/least_margin_both_orders {
    set cells [dict keys $margin_currents]
    set expected [leakage::figures $cells]
    foreach cell $cells {
        set inputs [cells::inputs $cell [leakage::own_ports $cell]]
        foreach state [cells::states $inputs] {
            lappend expected ${cell}_[cells::state_name $state]_ratio
        }
    }
    set run [bench_run leakage margins [bench_text [leakage::deck $cells] [bench_standins [leakage_case margins.spice]]] $expected]
    set values [dict get $run values]

    set least {}
    foreach cell $cells {
        set inputs [cells::inputs $cell [leakage::own_ports $cell]]
        set margin ""
        set index 0
        foreach state [cells::states $inputs] {
            set name [cells::state_name $state]
            set ours [bench_ohm_fa [dict get $margin_currents $cell ours] $state]
            set theirs [bench_ohm_fa [dict get $margin_currents $cell peer] $state]
            set figure [dict get $values ${cell}_${name}_fa]
            expect {[bench_near $figure [expr {$ours + $standin_share}] 0.001]} "${cell}_${name}_fa = $figure, not $ours fA"
            set figure [dict get $values ${cell}_peer_${name}_fa]
            expect {[bench_near $figure [expr {$theirs + $standin_share}] 0.001]} "${cell}_peer_${name}_fa = $figure, not $theirs fA"
            set ratio [dict get $values ${cell}_${name}_ratio]
            expect {[bench_near $ratio [expr {double($ours) / $theirs}] 1e-4]} "${cell}_${name}_ratio = $ratio"
            if {$margin eq "" || $theirs - $ours < $margin} {
                set margin [expr {$theirs - $ours}]
                set margin_state $index
            }
            incr index
        }
        set printed [dict get $values ${cell}_margin_fa]
        expect {[bench_near $printed $margin 0.001]} "${cell}_margin_fa = $printed, not $margin"
        set printed [dict get $values ${cell}_margin_state]
        expect {$printed == $margin_state} "${cell}_margin_state = $printed, not $margin_state"
        lappend least $margin_state $margin
    }
    expect {$least eq {1 5 0 -10 5 10}} "the cases' least margins are $least, not in the last, first and a middle state"
}

# a zero peer current

# The inverter's peer draws nothing in state 1 and the tie's peer nothing at all: their ratios are not printed,
# the deck says why, and nothing is divided by zero.
case leakage_bench/zero_peer_current {
    set cells {zr_inv_2 zr_tiehi_1}
    set run [bench_run leakage zero_peer [bench_text [leakage::deck $cells] [bench_standins [leakage_case zero_peer.spice]]] \
        [concat [leakage::figures $cells] zr_inv_2_0_ratio]]
    set values [dict get $run values]
    expect {[bench_near [dict get $values zr_inv_2_peer_1_fa] $standin_share 0.0001]} "zr_inv_2_peer_1_fa = [dict get $values zr_inv_2_peer_1_fa]"
    expect {[bench_near [dict get $values zr_tiehi_1_peer_fa] $standin_share 0.0001]} "zr_tiehi_1_peer_fa = [dict get $values zr_tiehi_1_peer_fa]"
    expect {[bench_near [dict get $values zr_inv_2_0_ratio] 0.7 1e-4]} "zr_inv_2_0_ratio = [dict get $values zr_inv_2_0_ratio]"
    foreach ratio {zr_inv_2_1_ratio zr_tiehi_1_ratio} {
        expect {$ratio ni [dict get $run printed]} "$ratio is printed"
        expect {[string match "*$ratio not printed: the peer draws under 1 fA, so it is not divided by*" [dict get $run log]]} \
            "the log does not say why $ratio is missing"
    }
    expect {[bench_near [dict get $values zr_inv_2_margin_fa] -4 0.001]} "zr_inv_2_margin_fa = [dict get $values zr_inv_2_margin_fa]"
    expect {[dict get $values zr_inv_2_margin_state] == 1}
    expect {[bench_near [dict get $values zr_tiehi_1_margin_fa] -10 0.001]} "zr_tiehi_1_margin_fa = [dict get $values zr_tiehi_1_margin_fa]"
}

# failures

case leakage_bench/missing_peer_netlist_fails {
    set message [expect_error "ngspice failed on no_peer*" {
        bench_run leakage no_peer [bench_text [leakage::deck zr_inv_2] [bench_standins [leakage_case no_peer.spice]]] [leakage::figures zr_inv_2]
    }]
    expect {[string match -nocase "*sky130_fd_sc_hd__inv_2*" $message]} "the failure does not name the missing subcircuit: $message"
}

# A figure whose vector was never made: ngspice prints "zr_inv_2_0_fa = " and an error, and the run fails.
case leakage_bench/unmade_figure_fails {
    set text [bench_text [leakage::deck zr_inv_2] [bench_standins [leakage_case margins.spice]]]
    set text [string map {"let zr_inv_2_0_fa = " "let zr_inv_2_0_unused = "} $text]
    set message [expect_error "ngspice failed on unmade*" { bench_run leakage unmade $text [leakage::figures zr_inv_2] }]
    expect {[string match "*zr_inv_2_0_fa*" $message]} "the failure does not name the figure: $message"
}

case leakage_bench/reader_refuses_bad_figures {
    set expected {zr_inv_2_0_fa zr_inv_2_peer_0_fa}
    expect_error "*values_garbled.txt:2: zr_inv_2_peer_0_fa has the value '1.5e-3x', which is not a number" {
        ngspice::read_values [leakage_case values_garbled.txt] $expected
    }
    expect_error "*values_empty.txt:2: an unparsed line: zr_inv_2_peer_0_fa = " {
        ngspice::read_values [leakage_case values_empty.txt] $expected
    }
    expect_error "*values_missing.txt has no zr_inv_2_peer_0_fa" {
        ngspice::read_values [leakage_case values_missing.txt] $expected
    }
}

# the committed deck

case leakage_bench/committed_deck_is_generated {
    expect {[leakage::read_deck] eq [leakage::deck [leakage::cells]]} \
        "benches/leakage.sp is not what benches/leakage.tcl writes (tclsh benches/leakage.tcl)"
    set status [catch {exec tclsh benches/leakage.tcl check 2>@1} output]
    expect {$status == 0} $output
}

# The committed deck on a stand-in of every cell, each drawing 10 fA (the tap and its peer 1 fA): every figure is
# printed.
case leakage_bench/committed_deck_prints_every_figure {
    set handle [open benches/leakage.sp]
    set deck [read $handle]
    close $handle
    set cells [leakage::cells]
    set expected [leakage::figures $cells]
    foreach cell [cells::names] {
        set inputs [cells::inputs $cell [leakage::own_ports $cell]]
        foreach state [cells::states $inputs] {
            set name [cells::state_name $state]
            lappend expected [expr {$name eq "" ? "${cell}_ratio" : "${cell}_${name}_ratio"}]
        }
    }
    foreach cell [dict keys $leakage::held] {
        lappend expected ${cell}_ratio
    }
    expect {[lsort $expected] eq [lsort [concat [leakage::figures $cells] [leakage::ratios $cells]]]} \
        "the deck's figures and ratios are not those of every state"
    set run [bench_run leakage every_cell [bench_text $deck [bench_standins [leakage_case every_cell.spice]]] $expected]
    dict for {name value} [dict get $run values] {
        switch -glob -- $name {
            zr_tap_1_fa - zr_tap_1_peer_fa { set want 1.00018 }
            zr_tap_1_shunt_fa { set want 0.00018 }
            *_shunt_fa { set want $standin_share }
            *_balance_fa { set want 0 }
            *_margin_fa - *_margin_state { set want 0 }
            *_ratio { set want 1 }
            default { set want [expr {10 + $standin_share}] }
        }
        expect {[bench_near $value $want 0.001]} "$name = $value, not $want"
    }
}

# cells with no logic beside their peers

# Each peer's figure is its own stand-in's current, never ours, and a magnitude: the decap_8 peer's source drives
# 16 fA into VPWR, less the shunts' 0.00036 fA that VPWR and VPB deliver. zr_base has no peer.
case leakage_bench/plain_peer_figures {
    set cells {zr_base zr_tap_1 zr_fill_1 zr_fill_2 zr_decap_4 zr_decap_8}
    set netlists [list [leakage_case plain_peers.spice]]
    set expected [leakage::figures $cells $netlists]
    expect {"zr_base_peer_fa" ni $expected && "zr_fill_1_peer_fa" in $expected} $expected
    expect {![llength [leakage::ratios $cells $netlists]]} [leakage::ratios $cells $netlists]
    set run [bench_run leakage plain_peers [bench_text [leakage::deck $cells $netlists] [bench_standins [leakage_case plain_peers.spice]]] \
        $expected]
    set values [dict get $run values]
    foreach {name fa share} {
        zr_base_fa 10 0.00036
        zr_tap_1_fa 1 0.00018  zr_tap_1_peer_fa 3 0.00018
        zr_fill_1_fa 5 0.00036  zr_fill_1_peer_fa 20 0.00036
        zr_fill_2_fa 2 0.00036  zr_fill_2_peer_fa 4 0.00036
        zr_decap_4_fa 6 0.00036  zr_decap_4_peer_fa 12 0.00036
        zr_decap_8_fa 8 0.00036  zr_decap_8_peer_fa 16 -0.00036
    } {
        set want [expr {$fa + $share}]
        expect {[bench_near [dict get $values $name] $want 0.0001]} "$name = [dict get $values $name], not $want"
    }
    foreach cell {zr_fill_1 zr_decap_8} {
        set shunt [dict get $values ${cell}_shunt_fa]
        expect {[bench_near [expr {abs($shunt)}] $standin_share 1e-6]} "${cell}_shunt_fa = $shunt"
    }
    foreach name [dict get $run printed] {
        expect {![string match *_margin_* $name] && ![string match *_ratio $name]} "$name is printed for a cell with no logic"
    }
}

# The diode's current leaves through DIODE alone, so DIODE must sit on the instance's own VPWR node: 1.8 V across
# 1.8e14 ohm is 10 fA and across 7.2e13 ohm 25 fA. On the shared input node the figures would hold the shunts'
# share alone. The margin is the peer's less ours, 15 fA one way round and -15 fA the other.
case leakage_bench/diode_on_own_vpwr {
    set netlists [list [leakage_case diode.spice]]
    set deck [leakage::deck zr_diode_2 $netlists]
    expect {[regexp -line {^xzr_diode_2 zr_diode_2_vpwr zr_diode_2_vgnd zr_diode_2_vnb zr_diode_2_vpb zr_diode_2_vpwr zr_diode_2$} $deck]} \
        "the deck does not put DIODE on zr_diode_2_vpwr"
    set expected [concat [leakage::figures zr_diode_2 $netlists] [leakage::ratios zr_diode_2 $netlists]]
    set runs {}
    foreach {name ours theirs} {diode_lower 1.8e14 7.2e13 diode_higher 7.2e13 1.8e14} {
        set header [concat [bench_standins [leakage_case diode.spice]] [list ".param diode_ours=$ours diode_peer=$theirs"]]
        lappend runs [list $name [bench_text $deck $header] $expected]
    }
    set results [bench_runs leakage $runs]
    foreach {name ours theirs margin} {diode_lower 10 25 15 diode_higher 25 10 -15} {
        set values [dict get $results $name values]
        foreach figure {zr_diode_2_fa zr_diode_2_peer_fa zr_diode_2_margin_fa zr_diode_2_ratio zr_diode_2_balance_fa} \
            want [list [expr {$ours + $standin_share}] [expr {$theirs + $standin_share}] $margin [expr {double($ours) / $theirs}] 0] {
            expect {[bench_near [dict get $values $figure] $want 0.001]} "$name: $figure = [dict get $values $figure], not $want"
        }
    }
}

# a peer's netlist missing from what ngspice reads, for a plain cell and for the diode
case leakage_bench/missing_plain_peer_fails {
    set netlists [list [leakage_case no_plain_peer.spice]]
    foreach cell {zr_fill_1 zr_diode_2} peer {sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__diode_2} {
        set message [expect_error "ngspice failed on no_peer_$cell*" {
            bench_run leakage no_peer_$cell [bench_text [leakage::deck $cell $netlists] [bench_standins [leakage_case no_plain_peer.spice]]] \
                [leakage::figures $cell $netlists]
        }]
        expect {[string match -nocase "*$peer*" $message]} "the failure does not name $peer: $message"
    }
}

# a port that no rail can hold fails before any deck is written
case leakage_bench/plain_ports_refused {
    set netlists [list [leakage_case plain_signal.spice]]
    expect_error "zr_fill_1 has the port A, which is no supply, so it can't be held at a rail" {
        leakage::deck zr_fill_1 $netlists
    }
    expect_error "zr_diode_2: the port DIODE, to be held at VPWR, is not a port of its netlist (VGND VNB VPB VPWR)" {
        leakage::deck zr_diode_2 $netlists
    }
}

case leakage_bench/reader_refuses_garbled_margin {
    expect_error "*values_garbled_margin.txt:3: zr_diode_2_margin_fa has the value '15.0.0', which is not a number" {
        ngspice::read_values [leakage_case values_garbled_margin.txt] {zr_diode_2_fa zr_diode_2_peer_fa zr_diode_2_margin_fa}
    }
}

# a second simulation: zr_inv_2 against its lone devices

# The MOS devices of a subcircuit as dicts of name, terminals (d g s b), model and parameters, each with every
# size that a lone copy must share.
proc bench_devices {path cell} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set devices {}
    set inside 0
    foreach line $lines {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        }
        if {!$inside || ![regexp -nocase {^x\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+\S*fet\S*} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set parameters [lrange $words 6 end]
        foreach size {w l ad as pd ps} {
            if {![regexp -nocase "(^| )$size=" [join $parameters]]} {
                error "$path: [lindex $words 0] has no $size"
            }
        }
        lappend devices [dict create name [lindex $words 0] terminals [lrange $words 1 4] model [lindex $words 5] \
            parameters $parameters]
    }
    if {![llength $devices]} {
        error "$path has no MOS device in $cell"
    }
    return $devices
}

# The lone copies of the off devices, each on its own sources at the voltages of its nets. The deck prints the
# current that the sources at VDD deliver on every net but the inputs, in fA, as lone_fa.
proc bench_lone_deck {devices voltages inputs header} {
    set vdd [dict get $voltages VPWR]
    set lines [list "* lone off devices" {*}$header]
    set delivered {}
    set index 0
    foreach device $devices {
        set levels {}
        foreach net [dict get $device terminals] {
            if {![dict exists $voltages $net]} {
                error "[dict get $device name] is on $net, whose voltage the state does not fix"
            }
            lappend levels [dict get $voltages $net]
        }
        lassign $levels drain gate source bulk
        set on [expr {[string match *nfet* [dict get $device model]] ? $gate == $vdd : $gate == 0}]
        if {$on} {
            if {$drain != $source || $drain != $bulk} {
                error "[dict get $device name] is on with its drain, source and bulk apart, so its lone copy would not be off"
            }
            continue
        }
        set nodes {}
        foreach terminal {d g s b} net [dict get $device terminals] level $levels {
            set node $terminal$index
            lappend nodes $node
            lappend lines "v$node $node 0 $level"
            if {$level == $vdd && $net ni $inputs} {
                lappend delivered "i(v$node)"
            }
        }
        lappend lines "x$index [join $nodes] [dict get $device model] [join [dict get $device parameters]]"
        incr index
    }
    lappend lines ".control" "option abstol=$leakage::abstol" "op" "let lone_fa = -([join $delivered { + }]) * 1e15" \
        "echo \"lone_fa = \$&lone_fa\" >> values.txt" ".endc" ".end"
    return [join $lines \n]\n
}

# the voltages of an inverter's nets in a state
proc bench_inverter_voltages {vdd a} {
    return [dict create VPWR $vdd VPB $vdd VGND 0 VNB 0 A [expr {$a ? $vdd : 0}] Y [expr {$a ? 0 : $vdd}]]
}

# Each state's figure of zr_inv_2 equals the summed currents of its off devices simulated alone, within 1% and the
# round-off that the deck reports (zr_inv_2_balance_fa, which must stay under 0.5 fA), and the two states differ by
# far more, so a factor of 2 or the states swapped would fail.
case leakage_bench/inv_2_against_lone_devices {
    lassign [bench_extracted {zr_inv_2 sky130_fd_sc_hd__inv_2}] ours theirs
    set header [bench_kit $zr::gmin]
    set vdd [dict get $zr::corners tt_025C_1v80 vdd]
    set devices [bench_devices $ours zr_inv_2]
    set runs [list [list inv_2_bench [bench_text [leakage::deck zr_inv_2] [concat $header [list ".include $ours" ".include $theirs"]]] \
        [leakage::figures zr_inv_2]]]
    foreach a {0 1} {
        lappend runs [list inv_2_lone_$a [bench_lone_deck $devices [bench_inverter_voltages $vdd $a] {A} $header] {lone_fa}]
    }
    set results [bench_runs leakage $runs]
    set balance [expr {abs([dict get $results inv_2_bench values zr_inv_2_balance_fa])}]
    expect {$balance < 0.5} "zr_inv_2_balance_fa = $balance fA"
    foreach a {0 1} {
        set figure [dict get $results inv_2_bench values zr_inv_2_${a}_fa]
        set lone($a) [dict get $results inv_2_lone_$a values lone_fa]
        expect {$lone($a) > 0} "the lone devices of state $a deliver $lone($a) fA"
        expect {abs($figure - $lone($a)) <= 0.01 * $lone($a) + $balance} \
            "zr_inv_2_${a}_fa = $figure, its lone devices $lone($a) fA, the round-off $balance fA"
    }
    set ratio [expr {max($lone(0), $lone(1)) / min($lone(0), $lone(1))}]
    expect {$ratio > 1.1} "the states' lone currents ($lone(0) and $lone(1) fA) are too close to tell them apart"
}

# finding 6: an extra shared-drain junction

# At the project's gmin the extra off nfet on Y adds its own current and no more; at 1e-12 S it adds gmin x VDD
# (1.8 pA) besides, which the lone device at 1e-12 carries too.
case leakage_bench/extra_junction_gmin {
    set handle [open signoff/zr.toml]
    set configuration [read $handle]
    close $handle
    expect {[regexp "\\\[spice\\\]\[^\\\[\]*options = \"\[^\"\]*gmin=$zr::gmin\[ \"\]" $configuration]} \
        "signoff/zr.toml's \[spice\] options do not set gmin=$zr::gmin, the template's"

    set cells_file [file normalize [leakage_case extra_junction.spice]]
    set vdd [dict get $zr::corners tt_025C_1v80 vdd]
    set extra {}
    foreach device [bench_devices $cells_file zr_inv_2] {
        if {[dict get $device name] eq "Xextra"} {
            set extra [list $device]
        }
    }
    expect {[llength $extra] == 1} "the case has no Xextra"
    set runs {}
    foreach gmin [list $zr::gmin 1e-12] {
        set header [bench_kit $gmin]
        lappend runs [list extra_bench_$gmin [bench_text [leakage::deck zr_inv_2] [concat $header [list ".include $cells_file"]]] \
            [leakage::figures zr_inv_2]]
        lappend runs [list extra_lone_$gmin [bench_lone_deck $extra [bench_inverter_voltages $vdd 0] {A} $header] {lone_fa}]
    }
    set results [bench_runs leakage $runs]
    foreach gmin [list $zr::gmin 1e-12] {
        set values [dict get $results extra_bench_$gmin values]
        set added($gmin) [expr {[dict get $values zr_inv_2_0_fa] - [dict get $values zr_inv_2_peer_0_fa]}]
        set unbiased($gmin) [expr {[dict get $values zr_inv_2_1_fa] - [dict get $values zr_inv_2_peer_1_fa]}]
        set own($gmin) [dict get $results extra_lone_$gmin values lone_fa]
    }
    set term [expr {1e-12 * $vdd * 1e15}]
    set own_current $own($zr::gmin)
    expect {$own_current > 0} "the lone extra device delivers $own_current fA"
    expect {abs($added($zr::gmin) - $own_current) <= 0.01 * $own_current + 0.002} \
        "at gmin $zr::gmin the extra junction adds $added($zr::gmin) fA, its own current is $own_current fA"
    expect {abs($added(1e-12) - $own_current - $term) <= 0.01 * $term} \
        "at gmin 1e-12 the extra junction adds $added(1e-12) fA, not $own_current + $term fA"
    expect {abs($own(1e-12) - $own_current - $term) <= 0.01 * $term} \
        "at gmin 1e-12 the lone device delivers $own(1e-12) fA, not $own_current + $term fA"
    foreach gmin [list $zr::gmin 1e-12] {
        expect {abs($unbiased($gmin)) < 0.01} "with Y low the unbiased extra device adds $unbiased($gmin) fA at gmin $gmin"
    }
}

# just either side of the ratio's floor: 0.99 fA is not divided by, and 1.01 fA is
case leakage_bench/ratio_floor_either_side {
    set cells {zr_inv_2}
    set run [bench_run leakage ratio_floor [bench_text [leakage::deck $cells] [bench_standins [leakage_case ratio_floor.spice]]] \
        [concat [leakage::figures $cells] zr_inv_2_1_ratio]]
    set values [dict get $run values]
    expect {[bench_near [dict get $values zr_inv_2_peer_0_fa] [expr {0.99 + $standin_share}] 0.001]} "zr_inv_2_peer_0_fa = [dict get $values zr_inv_2_peer_0_fa]"
    expect {[bench_near [dict get $values zr_inv_2_peer_1_fa] [expr {1.01 + $standin_share}] 0.001]} "zr_inv_2_peer_1_fa = [dict get $values zr_inv_2_peer_1_fa]"
    expect {"zr_inv_2_0_ratio" ni [dict get $run printed]} "zr_inv_2_0_ratio is printed for a peer under 1 fA"
    expect {[bench_near [dict get $values zr_inv_2_1_ratio] [expr {5.0 / 1.01}] 0.01]} "zr_inv_2_1_ratio = [dict get $values zr_inv_2_1_ratio]"
}
