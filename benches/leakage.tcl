#!/usr/bin/env tclsh
# the leakage bench's deck: tclsh benches/leakage.tcl writes benches/leakage.sp, and "check" compares them

source [file join [file dirname [file normalize [info script]]] .. tech zr_template.tcl]
source [file join [file dirname [file normalize [info script]]] .. char cells.tcl]
source [file join [file dirname [file normalize [info script]]] deck.tcl]

namespace eval leakage {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable deck_path benches/leakage.sp

    # Cells with no logic, every port at its rail, each beside its sky130_fd_sc_hd peer where it has one. The
    # antenna diode holds DIODE on the instance's own VPWR node, so that its reverse current flows from that
    # instance's VPWR source, which its figure reads.
    variable plain [dict create]
    variable held [dict create]
    dict for {cell entry} $cells::no_logic {
        if {[dict get $entry kind] eq "diode"} {
            dict set held $cell [dict create peer [dict get $entry peer] ports {DIODE VPWR}]
        } else {
            dict set plain $cell [dict get $entry peer]
        }
    }

    # The base floats, so every node of the deck is shunted to ground. A second pass of operating points at
    # probe_rshunt measures the shunts' share of each figure, which grows as 1/R.
    variable rshunt 1e19
    variable probe_rshunt 1e17

    # a peer current under this magnitude, in fA, is not divided by
    variable ratio_floor 1

    # at 1e-20 one operating point of the second pass did not converge at ff_n40C_1v95
    variable abstol 1e-18

    variable rails {VPWR high VPB high VGND low VNB low}
}

proc leakage::hd_path {} {
    return [deck::hd_netlist]
}

proc leakage::own_ports {cell {netlists {}}} {
    variable root
    return [deck::ports $cell [file join $root cells $cell.spice] $netlists]
}

proc leakage::peer_ports {peer {netlists {}}} {
    return [deck::ports $peer [leakage::hd_path] $netlists]
}

# the sky130_fd_sc_hd cell beside a cell, "" for none
proc leakage::peer {cell} {
    variable plain
    variable held
    if {[dict exists $plain $cell]} {
        return [dict get $plain $cell]
    }
    if {[dict exists $held $cell]} {
        return [dict get $held $cell peer]
    }
    return [cells::get $cell peer]
}

proc leakage::check_rails {cell ports} {
    variable rails
    foreach rail [dict keys $rails] {
        if {$rail ni $ports} {
            error "$cell: the supply $rail is not a port of its netlist ($ports)"
        }
    }
}

# every port of a cell with no logic must be a supply, or held on one of its own
proc leakage::check_plain {cell ports {held {}}} {
    variable rails
    foreach port $ports {
        if {[dict exists $held $port]} {
            set supply [dict get $held $port]
            if {![dict exists $rails $supply] || $supply ni $ports} {
                error "$cell: the port $port is to be held at $supply, which is no supply port of it ($ports)"
            }
        } elseif {![dict exists $rails $port]} {
            error "$cell has the port $port, which is no supply, so it can't be held at a rail"
        }
    }
    dict for {port supply} $held {
        if {$port ni $ports} {
            error "$cell: the port $port, to be held at $supply, is not a port of its netlist ($ports)"
        }
    }
}

# An instance: its tag (the stem of its node, source and figure names), cell, ports in order, input values,
# open outputs and held ports (port to the supply whose node it shares).
proc leakage::instance {tag cell ports state outputs {held {}}} {
    return [dict create tag $tag cell $cell ports $ports state $state outputs $outputs held $held]
}

# Every cell as a dict: kind (plain or compared), peer ("" for none), about (the deck's comment), its
# instances, and for a compared cell its state names, each with our instance and the peer's. netlists are
# searched first for the ports of every cell and peer.
proc leakage::plan {cells {netlists {}}} {
    variable plain
    variable held
    variable rails
    set plan {}
    foreach cell $cells {
        if {[dict exists $plain $cell]} {
            set ports [leakage::own_ports $cell $netlists]
            leakage::check_plain $cell $ports
            set instances [list [leakage::instance $cell $cell $ports {} {}]]
            set peer [dict get $plain $cell]
            set about "$cell, every port at its rail"
            if {$peer ne ""} {
                set peer_ports [leakage::peer_ports $peer $netlists]
                leakage::check_plain $peer $peer_ports
                lappend instances [leakage::instance ${cell}_peer $peer $peer_ports {} {}]
                set about "$cell beside $peer, every port at its rail"
            }
            dict set plan $cell [dict create kind plain peer $peer about $about instances $instances]
            continue
        }

        if {[dict exists $held $cell]} {
            set peer [dict get $held $cell peer]
            set holds [dict get $held $cell ports]
            set ports [leakage::own_ports $cell $netlists]
            set peer_ports [leakage::peer_ports $peer $netlists]
            leakage::check_plain $cell $ports $holds
            leakage::check_plain $peer $peer_ports $holds
            set instances [list [leakage::instance $cell $cell $ports {} {} $holds] \
                [leakage::instance ${cell}_peer $peer $peer_ports {} {} $holds]]
            set states [list [dict create name "" ours $cell peer ${cell}_peer]]
            set at [lmap {port supply} $holds {string cat $port " at its own " $supply}]
            dict set plan $cell [dict create kind compared peer $peer about "$cell beside $peer, [join $at {, }]" \
                instances $instances states $states]
            continue
        }

        set ports [leakage::own_ports $cell $netlists]
        set inputs [cells::inputs $cell $ports]
        set outputs [dict keys [cells::get $cell outputs]]
        set peer [cells::get $cell peer]
        set peer_ports [leakage::peer_ports $peer $netlists]
        leakage::check_rails $peer $peer_ports
        foreach input $inputs {
            if {$input ni $peer_ports} {
                error "$cell: the input $input is not a port of $peer ($peer_ports)"
            }
        }
        set peer_outputs {}
        foreach port $peer_ports {
            if {![dict exists $rails $port] && $port ni $inputs} {
                lappend peer_outputs $port
            }
        }

        set instances {}
        set states {}
        foreach state [cells::states $inputs] {
            set name [cells::state_name $state]
            set ours [expr {$name eq "" ? $cell : "${cell}_$name"}]
            set theirs [expr {$name eq "" ? "${cell}_peer" : "${cell}_peer_$name"}]
            lappend instances [leakage::instance $ours $cell $ports $state $outputs]
            lappend instances [leakage::instance $theirs $peer $peer_ports $state $peer_outputs]
            lappend states [dict create name $name ours $ours peer $theirs]
        }
        dict set plan $cell [dict create kind compared peer $peer about "$cell beside $peer, in each input state" \
            instances $instances states $states]
    }
    return $plan
}

proc leakage::level {rail} {
    return [expr {$rail eq "high" ? "{vdd}" : "0"}]
}

# the instance's sources and x line
proc leakage::instance_lines {instance} {
    variable rails
    set tag [dict get $instance tag]
    set cell [dict get $instance cell]
    set lines {}
    set nodes {}
    foreach port [dict get $instance ports] {
        set node [string tolower ${tag}_$port]
        if {[dict exists $rails $port]} {
            lappend lines "[string tolower $port]_$tag $node 0 [leakage::level [dict get $rails $port]]"
            lappend nodes $node
        } elseif {[dict exists [dict get $instance held] $port]} {
            lappend nodes [string tolower ${tag}_[dict get $instance held $port]]
        } elseif {[dict exists [dict get $instance state] $port]} {
            lappend nodes [expr {[dict get $instance state $port] ? "in_high" : "in_low"}]
        } elseif {$port in [dict get $instance outputs]} {
            lappend nodes $node
        } else {
            error "$cell: the port $port is neither a supply, an input nor an output"
        }
    }
    lappend lines "x$tag [join $nodes] $cell"
    return $lines
}

# the instance's VPWR and VPB sources
proc leakage::high_sources {instance} {
    set sources {}
    foreach port {VPWR VPB} {
        if {$port in [dict get $instance ports]} {
            lappend sources [string tolower $port]_[dict get $instance tag]
        }
    }
    if {![llength $sources]} {
        error "[dict get $instance cell] has neither VPWR nor VPB"
    }
    return $sources
}

# The current that the instance's VPWR and VPB sources deliver, in fA: signed for a cell compared with its peer,
# a magnitude for a cell held to a bound.
proc leakage::current {instance kind} {
    set terms {}
    foreach source [leakage::high_sources $instance] {
        lappend terms "i($source)"
    }
    if {$kind eq "plain"} {
        return "abs([join $terms { + }]) * 1e15"
    }
    return "-([join $terms { + }]) * 1e15"
}

# The current that the instance's VGND and VNB sources take back, in fA
proc leakage::returned {instance} {
    set tag [dict get $instance tag]
    return "(i(vgnd_$tag) + i(vnb_$tag)) * 1e15"
}

# One operating point with only this instance's VPWR and VPB at VDD. The assignments run in the figures plot and
# read its vectors as {$solved}.current and, where they name it, {$solved}.returned.
proc leakage::solve_lines {instance kind assignments} {
    set tag [dict get $instance tag]
    set lines [list "* $tag"]
    foreach source [leakage::high_sources $instance] {
        lappend lines "alter $source dc = \$supply"
    }
    lappend lines "op" "let current = [leakage::current $instance $kind]"
    if {[string match "*.returned*" $assignments]} {
        lappend lines "let returned = [leakage::returned $instance]"
    }
    lappend lines "set solved = \$curplot" "setplot \$figures"
    foreach assignment $assignments {
        lappend lines "let $assignment"
    }
    lappend lines "destroy \$solved"
    foreach source [leakage::high_sources $instance] {
        lappend lines "alter $source dc = 0"
    }
    return $lines
}

proc leakage::echo {name} {
    return "echo \"$name = \$&$name\""
}

# one cell's figures, ratios and margin, from the figures plot
proc leakage::report_lines {cell entry} {
    variable ratio_floor
    set lines [list "* $cell"]
    foreach instance [dict get $entry instances] {
        lappend lines [leakage::echo [dict get $instance tag]_fa]
    }
    if {[dict get $entry kind] eq "plain"} {
        return $lines
    }

    foreach state [dict get $entry states] {
        set ours [dict get $state ours]_fa
        set theirs [dict get $state peer]_fa
        set ratio [dict get $state ours]_ratio
        lappend lines "if abs($theirs) ge $ratio_floor"
        lappend lines "  let $ratio = $ours / $theirs"
        lappend lines "  [leakage::echo $ratio]"
        lappend lines "else"
        lappend lines "  echo \"$ratio not printed: the peer draws under $ratio_floor fA, so it is not divided by\""
        lappend lines "end"
    }

    set margin ${cell}_margin_fa
    set index ${cell}_margin_state
    set code 0
    foreach state [dict get $entry states] {
        set difference "[dict get $state peer]_fa - [dict get $state ours]_fa"
        if {$code == 0} {
            lappend lines "let $margin = $difference" "let $index = 0"
        } else {
            lappend lines "let margin = $difference"
            lappend lines "if margin lt $margin"
            lappend lines "  let $margin = margin"
            lappend lines "  let $index = $code"
            lappend lines "end"
        }
        incr code
    }
    lappend lines [leakage::echo $margin] [leakage::echo $index]
    return $lines
}

# the largest magnitude of one vector over the instances of a cell and its peer
proc leakage::largest_lines {entry suffix name} {
    set lines {}
    set first 1
    foreach instance [dict get $entry instances] {
        set vector [dict get $instance tag]_$suffix
        if {$first} {
            lappend lines "let $name = $vector"
            set first 0
        } else {
            lappend lines "if abs($vector) gt abs($name)" "  let $name = $vector" "end"
        }
    }
    lappend lines [leakage::echo $name]
    return $lines
}

# a list in words: a, b and c
proc leakage::series {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc leakage::header {} {
    variable abstol
    variable rshunt
    variable probe_rshunt
    variable ratio_floor
    variable plain
    variable held
    set steps [format %g [expr {$rshunt / $probe_rshunt - 1}]]
    set vdd 0
    dict for {corner values} $zr::corners {
        set vdd [expr {max($vdd, [dict get $values vdd])}]
    }
    set node_fa [format %.6f [expr {$vdd / $rshunt * 1e15}]]
    set lines [list "* leakage: generated by benches/leakage.tcl from char/cells.tcl, cells/*.spice and the kit's\
        sky130_fd_sc_hd.spice" ""]
    lappend lines {*}[deck::comment "Each instance has its own VPWR, VPB, VGND and VNB sources, and its figure is the\
        current that its VPWR and VPB sources deliver, in fA. Every cell of char/cells.tcl is placed once in each input\
        state beside its sky130_fd_sc_hd peer, whose unused outputs are left open. <cell>_margin_fa is the least over\
        the states of the peer's figure less ours, and <cell>_margin_state is that state's index, with the first input\
        as the most significant bit. A ratio is printed only where the peer draws at least $ratio_floor fA, and the\
        deck says so where it does not."]
    lappend lines "*"
    set peers {}
    dict for {cell peer} $plain {
        if {$peer ne ""} {
            lappend peers "$cell beside $peer"
        }
    }
    set text "The cells with no logic ([leakage::series [dict keys $plain]]) hold every port at its rail, each beside\
        its sky130_fd_sc_hd peer where it has one ([leakage::series $peers]). Their figures <cell>_fa and\
        <cell>_peer_fa are magnitudes, and no ratio or margin is printed for them."
    dict for {cell entry} $held {
        set at [lmap {port supply} [dict get $entry ports] {string cat $port " on its own " $supply " node"}]
        append text " $cell is placed beside [dict get $entry peer] with [leakage::series $at], so that the current\
            through [join [dict keys [dict get $entry ports]] { and }] is part of the instance's figure, and\
            ${cell}_margin_fa is the peer's figure less ours."
    }
    lappend lines {*}[deck::comment $text]
    lappend lines "*"
    lappend lines {*}[deck::comment "zr_base floats every node but its rails, which leaves ngspice no operating point,\
        so every node of the deck is tied to ground through rshunt = $rshunt ohm. ngspice puts the shunt on every node,\
        the logic cells' and the models' inner nodes included, and each node near VDD adds up to\
        [format %.2f $vdd] V / $rshunt ohm = $node_fa fA to the figure of its instance. A second pass of operating\
        points at rshunt = $probe_rshunt ohm measures that share, which grows as 1/R. <cell>_shunt_fa is the largest\
        change of a figure of the cell or its peer between the two passes, divided by $steps. The figures of the\
        cells with no logic include the share (the tap's figure is its VPWR node's shunt alone)."]
    lappend lines "*"
    lappend lines {*}[deck::comment "The supply currents carry round-off of up to about 0.2 fA. In state 0 at\
        tt_025C_1v80, zr_inv_2 read 7.407 fA in this deck (signoff sim) and 7.405 fA in the deck for zr_inv_2 alone,\
        while its off devices simulated alone sum to 7.239 fA and zr_inv_2_balance_fa read 0.17 fA\
        (tests/test_leakage_bench.tcl). <cell>_balance_fa is the largest difference, over the instances of the cell and its peer, between what VPWR\
        and VPB deliver and what VGND and VNB return, less the shunts' share. A figure or margin no larger than it is\
        decided by round-off."]
    lappend lines "*"
    lappend lines {*}[deck::comment "Each instance is solved alone. The control section sets every VPWR and VPB\
        source to 0 V, and then raises one instance's to VDD at a time for its own operating point, while the others\
        hold every node at 0 V and draw nothing. With every instance at VDD at once, gmin and source stepping both\
        failed at ff_n40C_1v95 in signoff sim, while each instance alone converges."]
    lappend lines "*"
    lappend lines {*}[deck::comment "abstol is $abstol A. A run of this deck at ff_n40C_1v95 printed the same six\
        digits in every figure with 1e-19, 1e-20 and 1e-21 A, but at 1e-20 A one operating point of the second pass\
        did not converge. optran\
        1 1 1 0 0 0 turns off ngspice's transient fallback, so an operating point that does not converge is an error\
        and not a set of figures from a short transient."]
    return $lines
}

proc leakage::deck {cells {netlists {}}} {
    variable rshunt
    variable probe_rshunt
    variable abstol
    set plan [leakage::plan $cells $netlists]
    set lines [leakage::header]

    lappend lines "" "* input levels" "vin_low in_low 0 0" "vin_high in_high 0 {vdd}"
    dict for {cell entry} $plan {
        lappend lines "" "* [dict get $entry about]"
        foreach instance [dict get $entry instances] {
            lappend lines {*}[leakage::instance_lines $instance]
        }
    }

    lappend lines "" ".control" "optran 1 1 1 0 0 0" "option rshunt=$rshunt abstol=$abstol" "" "* every VPWR and VPB at 0 V"
    dict for {cell entry} $plan {
        foreach instance [dict get $entry instances] {
            foreach source [leakage::high_sources $instance] {
                lappend lines "alter $source dc = 0"
            }
        }
    }
    lappend lines "op" "set supply = \"\$&in_high\"" "setplot new" "set figures = \$curplot"

    lappend lines "" "* each instance alone"
    dict for {cell entry} $plan {
        foreach instance [dict get $entry instances] {
            set tag [dict get $instance tag]
            set assignments [list "${tag}_fa = {\$solved}.current"]
            if {[dict get $entry kind] eq "compared"} {
                lappend assignments "${tag}_return = {\$solved}.returned"
            }
            lappend lines {*}[leakage::solve_lines $instance [dict get $entry kind] $assignments]
        }
    }
    lappend lines "" "* figures, ratios and margins"
    dict for {cell entry} $plan {
        lappend lines {*}[leakage::report_lines $cell $entry]
    }

    set steps [format %g [expr {$rshunt / $probe_rshunt - 1}]]
    lappend lines "" "* the shunts' share" "option rshunt=$probe_rshunt"
    dict for {cell entry} $plan {
        foreach instance [dict get $entry instances] {
            set tag [dict get $instance tag]
            set assignments [list "${tag}_share = ({\$solved}.current - ${tag}_fa) / $steps"]
            if {[dict get $entry kind] eq "compared"} {
                lappend assignments "${tag}_balance = ${tag}_fa - ${tag}_return - ${tag}_share"
            }
            lappend lines {*}[leakage::solve_lines $instance [dict get $entry kind] $assignments]
        }
    }
    dict for {cell entry} $plan {
        lappend lines {*}[leakage::largest_lines $entry share ${cell}_shunt_fa]
        if {[dict get $entry kind] eq "compared"} {
            lappend lines {*}[leakage::largest_lines $entry balance ${cell}_balance_fa]
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# the names that the deck always prints (ratios are printed only where the peer's current allows)
proc leakage::figures {cells {netlists {}}} {
    set names {}
    dict for {cell entry} [leakage::plan $cells $netlists] {
        foreach instance [dict get $entry instances] {
            lappend names [dict get $instance tag]_fa
        }
        if {[dict get $entry kind] eq "compared"} {
            lappend names ${cell}_margin_fa ${cell}_margin_state ${cell}_shunt_fa ${cell}_balance_fa
        } else {
            lappend names ${cell}_shunt_fa
        }
    }
    return $names
}

# the ratios that the deck prints where the peer draws enough
proc leakage::ratios {cells {netlists {}}} {
    set names {}
    dict for {cell entry} [leakage::plan $cells $netlists] {
        if {[dict get $entry kind] eq "compared"} {
            foreach state [dict get $entry states] {
                lappend names [dict get $state ours]_ratio
            }
        }
    }
    return $names
}

proc leakage::cells {} {
    variable plain
    variable held
    return [concat [dict keys $plain] [cells::names] [dict keys $held]]
}

proc leakage::read_deck {} {
    variable root
    variable deck_path
    return [deck::read_file [file join $root $deck_path] "the committed deck"]
}

# command line

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {deck::main benches/leakage.tcl $leakage::deck_path {leakage::deck [leakage::cells]} $argv} status]} {
        puts stderr "leakage: $status"
        exit 2
    }
    exit $status
}
