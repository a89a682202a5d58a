# characterisation decks: one static deck a cell and corner, one arc deck a pin and side state

namespace eval decks {
    # Input slews (20% to 80%, ns): the kit's own seven, and more where the delay bends, so that OpenSTA's
    # bilinear reading between index points stays within 5% or 2 ps of ngspice.
    variable slews {0.01 0.0231 0.0531 0.0807 0.1225 0.186 0.2823 0.4286 0.6507 0.988 1.217 1.5}

    # Loads as positions p on a geometric scale, smallest_load * (max_load / smallest_load) ** (p / 6): the seven
    # whole positions, and more where the delay bends, most of them around the middle.
    variable smallest_load 0.0005
    variable load_positions {0 1 1.5 2 2.5 2.75 3 3.25 3.5 4 4.5 5 5.5 6}

    # the typical point of every table, the datasheet's, the Verilog delays' and the pin capacitance's: this
    # slew, and the load at the middle of the scale
    variable typical_slew 0.1225

    # thresholds, as shares of the supply
    variable delay_share 0.5
    variable slew_low 0.2
    variable slew_high 0.8

    # Every edge starts at start_ns, in a transient of its own from the operating point, and is followed by its
    # ramp and a settling time of (settle_base_ns + settle_full_ns * load / max_load) * slowness of the corner.
    # The output must then lie within settled_share of its rail.
    variable start_ns 0.05
    variable settle_base_ns 1.0
    variable settle_full_ns 6.0
    variable slowness {tt 1.0 ss 2.5 ff 0.8}
    variable settled_share 0.01

    # The run goes on past the window, so that a measurement at its end lies inside the run, and stops on a whole
    # number of print steps. At ff_n40C_1v95, zr_aoi21_1's A1 deck stopped with 'timestep too small' on its very last
    # step at 0.988 ns and 7.8 fF with a stop of 5.94917 ns, and ran through with 5.95 ns.
    variable tail_ns 0.01

    # Time step: at most a tenth of the input's ramp, between these bounds (ps). With a largest step of exactly
    # 1 ps, ngspice 45 stopped some runs with 'timestep too small' at a corner of the input's ramp, and 1.2 ps
    # did not.
    variable step_least_ps 1.2
    variable step_most_ps 5
}

# the loads in pF, from the smallest to max_load
proc decks::loads {max_load} {
    variable smallest_load
    variable load_positions
    if {![string is double -strict $max_load] || $max_load <= $smallest_load} {
        error "a largest load of '$max_load' pF is not above the smallest, $smallest_load pF"
    }
    set last [lindex $load_positions end]
    set loads {}
    foreach position $load_positions {
        lappend loads [format %.6g [expr {$smallest_load * pow($max_load / $smallest_load, double($position) / $last)}]]
    }
    return $loads
}

# The indices {i j} of the typical point on a table's slews and loads. The loads' middle is the geometric mean
# of their ends, and either value must stand on its axis.
proc decks::typical {slews loads} {
    variable typical_slew
    set i [lsearch -exact -real $slews $typical_slew]
    if {$i < 0} {
        error "the slews {$slews} hold no typical slew of $typical_slew ns"
    }
    set middle [expr {sqrt([lindex $loads 0] * [lindex $loads end])}]
    set j 0
    foreach load $loads {
        if {abs($load - $middle) <= 1e-4 * $middle} {
            return [list $i $j]
        }
        incr j
    }
    error "the loads {$loads} hold no middle load of [format %.6g $middle] pF"
}

proc decks::corner {name} {
    if {![dict exists $zr::corners $name]} {
        error "$name is no corner of the template (its corners: [join [dict keys $zr::corners] {, }])"
    }
    return [dict get $zr::corners $name]
}

# the deck's head: models, gmin, temperature, netlist and supplies
proc decks::head {title corner netlist} {
    set values [decks::corner $corner]
    set vdd [dict get $values vdd]
    set lines [list "* $title" \
        ".lib \"[ngspice::lib_path]\" [dict get $values process]" \
        ".option gmin=$zr::gmin" \
        ".temp [dict get $values temp]" \
        ".include \"[file normalize $netlist]\"" \
        "" \
        "vpwr vpwr 0 $vdd" \
        "vpb vpb 0 $vdd" \
        "vgnd vgnd 0 0" \
        "vnb vnb 0 0"]
    return $lines
}

# an instance line, every port on the node of its own lower-case name
proc decks::instance {name cell ports} {
    return "$name [string tolower [join $ports]] $cell"
}

# The static deck: the supply current in every input state, one operating point a state. Prints
# s<index>_ivpwr and s<index>_ivpb, the current into each source (negative when it delivers).
proc decks::static {cell corner netlist ports inputs} {
    set vdd [dict get [decks::corner $corner] vdd]
    set lines [decks::head "$cell at $corner: supply current in every input state" $corner $netlist]
    foreach input $inputs {
        lappend lines "v[string tolower $input] [string tolower $input] 0 0"
    }
    # abstol far below the currents read, which are fA
    lappend lines [decks::instance x1 $cell $ports] "" ".control" "option abstol=1e-20"
    set expected {}
    set index 0
    foreach state [cells::states $inputs] {
        dict for {pin value} $state {
            lappend lines "alter v[string tolower $pin] dc = [expr {$value ? $vdd : 0}]"
        }
        lappend lines "op" \
            "echo \"s${index}_ivpwr = \$&i(vpwr)\" >> values.txt" \
            "echo \"s${index}_ivpb = \$&i(vpb)\" >> values.txt" \
            "destroy all"
        lappend expected s${index}_ivpwr s${index}_ivpb
        incr index
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n]\n $expected]
}

# the times of one edge at a table point: {ramp start end step}, the step in ps and the rest in ns
proc decks::timing {slew load max_load corner} {
    variable start_ns
    variable settle_base_ns
    variable settle_full_ns
    variable slowness
    variable slew_low
    variable slew_high
    variable step_least_ps
    variable step_most_ps
    set process [dict get [decks::corner $corner] process]
    if {![dict exists $slowness $process]} {
        error "no settling time is set for process $process"
    }
    set ramp [expr {$slew / ($slew_high - $slew_low)}]
    set settle [expr {($settle_base_ns + $settle_full_ns * $load / $max_load) * [dict get $slowness $process]}]
    set end [expr {$start_ns + $ramp + $settle}]
    set step [expr {min($step_most_ps, max($step_least_ps, 1000.0 * $ramp / 10.0))}]
    return [list $ramp $start_ns $end $step]
}

# The arc deck of one input pin and one side state. For every slew and load, the input rises in one transient
# and falls in another, each from the operating point with the input at its other level, so that every inner
# node has settled before the edge. Per point p<i>_<j> (i the slew, j the load) and edge e1 (input rising) or e2
# (falling) it prints the delay from the input's 50% to the output's, the output's 20% to 80% transition, the
# charge into VPWR and VPB and into the input pin from the edge's start to the window's end, and the output at
# the window's end.
proc decks::arc {cell corner netlist ports pin side output sense max_load} {
    variable slews
    variable delay_share
    variable slew_low
    variable slew_high
    set vdd [dict get [decks::corner $corner] vdd]
    set loads [decks::loads $max_load]
    set node [string tolower $pin]
    set out [string tolower $output]
    set lines [decks::head "$cell at $corner: $pin to $output with [decks::side_text $side]" $corner $netlist]
    dict for {other value} $side {
        lappend lines "v[string tolower $other] [string tolower $other] 0 [expr {$value ? $vdd : 0}]"
    }
    lappend lines "vin $node 0 pwl(0 0 1 $vdd)" "cload $out 0 1f" [decks::instance x1 $cell $ports] "" ".control"

    set mid [expr {$delay_share * $vdd}]
    set low [expr {$slew_low * $vdd}]
    set high [expr {$slew_high * $vdd}]
    # the output's edge for the input's rise and fall
    if {$sense eq "positive"} {
        set edges {e1 rise e2 fall}
    } elseif {$sense eq "negative"} {
        set edges {e1 fall e2 rise}
    } else {
        error "$cell: $pin to $output is $sense, and only unate arcs are characterised"
    }
    # each input edge: its sense, and the input's level before and after it
    set input_edges [list e1 [list rise 0 $vdd] e2 [list fall $vdd 0]]

    set expected {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set slew [lindex $slews $i]
            set load [lindex $loads $j]
            lassign [decks::timing $slew $load $max_load $corner] ramp start end step
            set point p${i}_$j
            lappend lines "alter cload = [format %.6g [expr {$load * 1e-12}]]"
            dict for {edge input} $input_edges {
                lassign $input input_sense before after
                set output_sense [dict get $edges $edge]
                set name ${point}_$edge
                lappend lines \
                    "alter @vin\[pwl\] = \[ 0 $before [decks::ns $start] $before [decks::ns [expr {$start + $ramp}]] $after \]" \
                    [decks::tran $step $end] \
                    "meas tran ${name}_delay trig v($node) val=$mid $input_sense=1 targ v($out) val=$mid $output_sense=1" \
                    "meas tran ${name}_slew trig v($out) val=[expr {$output_sense eq "rise" ? $low : $high}] $output_sense=1 targ v($out) val=[expr {$output_sense eq "rise" ? $high : $low}] $output_sense=1" \
                    "meas tran ${name}_qvpwr integ i(vpwr) from=[decks::ns $start] to=[decks::ns $end]" \
                    "meas tran ${name}_qvpb integ i(vpb) from=[decks::ns $start] to=[decks::ns $end]" \
                    "meas tran ${name}_qin integ i(vin) from=[decks::ns $start] to=[decks::ns $end]" \
                    "meas tran ${name}_end find v($out) at=[decks::ns $end]"
                foreach figure {delay slew qvpwr qvpb qin end} {
                    lappend lines "echo \"${name}_$figure = \$&${name}_$figure\" >> values.txt"
                    lappend expected ${name}_$figure
                }
                lappend lines "destroy all"
            }
        }
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n]\n $expected]
}

# the transient command of one edge: a largest step of step ps, and a stop past end (ns) on a whole number of
# print steps of twice that
proc decks::tran {step end} {
    variable tail_ns
    set print [format %.3g [expr {2 * $step}]]
    set stop [expr {ceil(($end + $tail_ns) * 1000.0 / $print - 1e-9) * $print / 1000.0}]
    return "tran ${print}p [decks::ns $stop] 0 [format %.3gp $step]"
}

proc decks::ns {value} {
    return [format %.6gn $value]
}

proc decks::side_text {side} {
    if {[dict size $side] == 0} {
        return "no side input"
    }
    set terms {}
    dict for {pin value} $side {
        lappend terms "$pin=$value"
    }
    return [join $terms {, }]
}
