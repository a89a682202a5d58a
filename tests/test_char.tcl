# characteriser: functions and arcs, the picks, the checks of each point, and a stand-in cell whose figures have a closed form
source char/char.tcl
source char/liberty_read.tcl

set char_cases tests/cases/char
set char_corner tt_025C_1v80

proc char_write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# functions and arcs

case char/function_values {
    expect {[cells::evaluate {!((A1&A2)|B1)} {A1 1 A2 1 B1 0}] == 0}
    expect {[cells::evaluate {!((A1&A2)|B1)} {A1 1 A2 0 B1 0}] == 1}
    expect {[cells::evaluate {A^B} {A 1 B 0}] == 1}
    expect {[cells::evaluate 1 {}] == 1}
    expect_error "*holds '+'*" { cells::evaluate {A+B} {A 1 B 0} }
    expect_error "*can't be evaluated*" { cells::evaluate {A&C} {A 1 B 0} }
}

case char/states_first_input_high_bit {
    set states [cells::states {A B}]
    expect {[llength $states] == 4}
    expect {[cells::state_name [lindex $states 1]] eq "01"} [lindex $states 1]
    expect {[cells::state_when [lindex $states 2]] eq "A&!B"} [cells::state_when [lindex $states 2]]
    expect {[cells::states {}] eq {{}}}
}

# AOI21: A1 switches Y only with A2 high and B1 low; B1 in three side states; both invert
case char/arcs_of_aoi21 {
    set arcs [arcs::of zr_aoi21_1 {A1 A2 B1}]
    expect {[llength $arcs] == 3}
    lassign [lindex $arcs 0] pin output sense sides
    expect {$pin eq "A1" && $sense eq "negative" && $sides eq {{A2 1 B1 0}}} [lindex $arcs 0]
    lassign [lindex $arcs 2] pin output sense sides
    expect {$pin eq "B1" && [llength $sides] == 3} [lindex $arcs 2]
}

case char/arcs_of_buffer_positive {
    lassign [lindex [arcs::of zr_buf_1 {A}] 0] pin output sense sides
    expect {$sense eq "positive" && $sides eq {{}}} "$sense $sides"
}

case char/arcs_non_unate_refused {
    set saved $cells::cells
    dict set cells::cells xor_test {outputs {Y {A^B}} max_load 0.01}
    set outcome [catch { arcs::of xor_test {A B} } message]
    set cells::cells $saved
    expect {$outcome == 1 && [string match "*both senses*" $message]} $message
}

case char/ports_refusals {
    set folder [scratch char ports]
    char_write [file join $folder twice.spice] ".subckt dup A Y VGND VNB VPB VPWR\n.ends\n.subckt dup A Y VGND VNB VPB VPWR\n.ends\n"
    expect_error "*has .subckt dup 2 times*" { cells::ports [file join $folder twice.spice] dup }
    expect_error "*has no .subckt other*" { cells::ports [file join $folder twice.spice] other }
    expect_error "*nothing.spice is not there*" { cells::ports [file join $folder nothing.spice] dup }
    expect_error "*supply VNB is not a port*" { cells::inputs zr_inv_2 {A VGND VPB VPWR Y} }
    expect_error "*output Y is not a port*" { cells::inputs zr_inv_2 {A VGND VNB VPB VPWR} }
}

# decks and corners

case char/corner_that_does_not_exist {
    expect_error "nokit is no corner of the template*" { decks::corner nokit }
    expect_error "*nokit is no corner*" { char::cell_plan zr_inv_2 nokit }
}

case char/missing_netlist {
    set saved $char::extracted
    set char::extracted [scratch char no_netlist]
    set outcome [catch { char::runs zr_inv_2 $char_corner } message]
    set char::extracted $saved
    expect {$outcome == 1} $message
    expect {[string match "zr_inv_2 at tt_025C_1v80: *zr_inv_2.spice is not there*" $message]} $message
}

case char/loads_geometric {
    set loads [decks::loads 0.08]
    expect {[llength $loads] == [llength $decks::load_positions] && [lindex $loads 0] == 0.0005 && [lindex $loads end] == 0.08} $loads
    set middle [lsearch -exact $decks::load_positions 3]
    expect {abs([lindex $loads $middle] - sqrt(0.0005 * 0.08)) < 1e-8} $loads
    set half [lsearch -exact $decks::load_positions 2.5]
    expect {abs([lindex $loads $half] - 0.0005 * pow(160, 2.5 / 6)) < 1e-8} $loads
    expect_error "*not above the smallest*" { decks::loads 0.0005 }
    expect_error "*not above the smallest*" { decks::loads nokit }
}

# the typical point by value: the typical slew and the loads' geometric middle
case char/typical_point {
    lassign [decks::typical $decks::slews [decks::loads 0.08]] i j
    expect {[lindex $decks::slews $i] == 0.1225} "$i $j"
    expect {abs([lindex [decks::loads 0.08] $j] - sqrt(0.0005 * 0.08)) < 1e-8} "$i $j"
    expect {[decks::typical {0.01 0.1225 1.5} {0.001 0.002 0.01 0.1}] eq {1 2}}
    expect_error "*hold no typical slew of 0.1225 ns" { decks::typical {0.01 0.1 1.5} {0.001 0.01 0.1} }
    expect_error "*hold no middle load of 0.01 pF" { decks::typical {0.01 0.1225 1.5} {0.001 0.02 0.1} }
}

# a slow corner settles longer, and every window holds its ramp
case char/timing_windows {
    lassign [decks::timing 1.5 0.08 0.08 tt_025C_1v80] ramp start end step
    expect {abs($ramp - 2.5) < 1e-9} $ramp
    expect {abs(($end - $start) - (2.5 + 7.0)) < 1e-9} "[expr {$end - $start}]"
    lassign [decks::timing 1.5 0.08 0.08 ss_100C_1v60] ramp start end
    expect {abs(($end - $start) - (2.5 + 17.5)) < 1e-9} "[expr {$end - $start}]"
    lassign [decks::timing 0.01 0.0005 0.08 tt_025C_1v80] ramp start end step
    expect {abs($step - 1.6667) < 1e-4} $step
    lassign [decks::timing 0.005 0.0005 0.08 tt_025C_1v80] ramp start end step
    expect {$step == 1.2} $step
    lassign [decks::timing 0.2823 0.0005 0.08 tt_025C_1v80] ramp start end step
    expect {$step == 5} $step
}

# picks and limits, on values written here

# the values of one arc deck with every point alike, for a negative arc
proc char_values {delays {end_rise 1.8} {end_fall 0.0} {slew 20e-12}} {
    lassign $delays rise fall
    set values [dict create]
    for {set i 0} {$i < [llength $decks::slews]} {incr i} {
        for {set j 0} {$j < [llength $decks::load_positions]} {incr j} {
            foreach edge {e1 e2} delay [list $fall $rise] end [list $end_fall $end_rise] charge {-5.4e-15 5.4e-15} {
                set name p${i}_${j}_$edge
                dict set values ${name}_delay $delay
                dict set values ${name}_slew $slew
                dict set values ${name}_qvpwr 0.0
                dict set values ${name}_qvpb 0.0
                dict set values ${name}_qin $charge
                dict set values ${name}_end $end
            }
        }
    }
    return $values
}

set char_powers [list [list {A 0} 0.0] [list {A 1} 0.0]]
set char_key {arc A Y negative {}}

case char/settled_just_inside {
    # 1% of 1.8 V is 18 mV
    set points [char::arc_points [char_values {50e-12 30e-12} 1.7821 0.0179] $char_key $char_powers 1.8 $char_corner 0.08 test]
    expect {abs([dict get $points {0 0} rise delay] - 0.05) < 1e-12}
    expect {abs([dict get $points {0 0} fall delay] - 0.03) < 1e-12}
}

case char/settled_just_past {
    expect_error "test: *rise window at 1.7819 V, not within 1.0% of 1.8 V" {
        char::arc_points [char_values {50e-12 30e-12} 1.7819 0.0] $char_key $char_powers 1.8 $char_corner 0.08 test
    }
    expect_error "test: *fall window at 0.0181 V, not within 1.0% of 0.0 V" {
        char::arc_points [char_values {50e-12 30e-12} 1.8 0.0181] $char_key $char_powers 1.8 $char_corner 0.08 test
    }
}

case char/slew_not_positive {
    expect_error "test: *transition is 0 s" {
        char::arc_points [char_values {50e-12 30e-12} 1.8 0.0 0] $char_key $char_powers 1.8 $char_corner 0.08 test
    }
}

# the slowest side state wins at each point and edge, whichever order the sides come in
case char/slowest_both_orders {
    set slow [char::arc_points [char_values {80e-12 30e-12}] $char_key $char_powers 1.8 $char_corner 0.08 slow]
    set fast [char::arc_points [char_values {50e-12 40e-12}] $char_key $char_powers 1.8 $char_corner 0.08 fast]
    foreach sides [list [list [list {B 0} $slow] [list {B 1} $fast]] [list [list {B 1} $fast] [list {B 0} $slow]]] {
        set chosen [char::slowest $sides]
        expect {abs([dict get $chosen {3 3} rise delay] - 0.08) < 1e-12} [dict get $chosen {3 3} rise]
        expect {[dict get $chosen {3 3} rise side] eq {B 0}}
        expect {abs([dict get $chosen {3 3} fall delay] - 0.04) < 1e-12} [dict get $chosen {3 3} fall]
        expect {[dict get $chosen {3 3} fall side] eq {B 1}}
    }
}

# a pin's capacitance is the greatest over its side states, whichever order they come in
case char/pin_capacitance_both_orders {
    set small [char::arc_points [char_values {50e-12 30e-12}] $char_key $char_powers 1.8 $char_corner 0.08 small]
    set values [char_values {50e-12 30e-12}]
    dict set values p4_6_e1_qin -9e-15
    set large [char::arc_points $values $char_key $char_powers 1.8 $char_corner 0.08 large]
    foreach sides [list [list [list {B 0} $small] [list {B 1} $large]] [list [list {B 1} $large] [list {B 0} $small]]] {
        set capacitance [char::pin_capacitance $sides negative 1.8 {4 6}]
        expect {abs([dict get $capacitance rise] - 0.005) < 1e-9} $capacitance
        expect {abs([dict get $capacitance fall] - 0.003) < 1e-9} $capacitance
    }
}

case char/garbled_measurement_line {
    set folder [scratch char garbled]
    char_write [file join $folder values.txt] "s0_ivpwr = 1.0e-15\ns0_ivpb = 1.0x-15\n"
    set items [list [list static [list $folder "" {s0_ivpwr s0_ivpb}]]]
    expect_error "zr_inv_2 at tt_025C_1v80: *garbled: *values.txt:2: s0_ivpb has the value '1.0x-15'*" {
        char::collect zr_inv_2 $char_corner $items [list {0 ""}]
    }
    char_write [file join $folder values.txt] "s0_ivpwr = 1.0e-15\n"
    expect_error "zr_inv_2 at tt_025C_1v80: *values.txt has no s0_ivpb" {
        char::collect zr_inv_2 $char_corner $items [list {0 ""}]
    }
    expect_error "zr_inv_2 at tt_025C_1v80: *garbled: ngspice: Error: measure*" {
        char::collect zr_inv_2 $char_corner $items [list {0 "Error: measure p0_0_e1_delay failed"}]
    }
}

# A stand-in inverter whose figures have a closed form (tests/cases/char/ideal_inv.spice): the delay is R C ln 2 and
# the transition R C ln 4 from the input's midpoint, with R 10 kohm up and 5 kohm down and C the load plus 1 fF,
# the rise draws 1 fF x VDD^2 beyond the load's CV2, the pin holds 2 fF, and the supplies leak 2 pA with A low
# and 1 pA with A high.

proc char_ideal {name step_most} {
    set saved [list $cells::cells $char::extracted $char::lef $char::runs $decks::step_most_ps]
    set decks::step_most_ps $step_most
    dict set cells::cells ideal_inv {outputs {Y {!A}} max_load 0.01}
    set char::extracted $::char_cases
    set char::lef $::char_cases
    set char::runs [scratch char $name]
    set outcome [catch {
        set items [char::runs ideal_inv $::char_corner]
        set outcomes [ngspice::launch [lmap item $items {lindex $item 1}]]
        set figures [char::collect ideal_inv $::char_corner $items $outcomes]
    } message]
    lassign $saved cells::cells char::extracted char::lef char::runs decks::step_most_ps
    if {$outcome} {
        error $message
    }
    set path [file join build tests char $name.lib]
    char_write $path [liberty::write $figures]
    return [list $figures $path]
}

# within share of expected, or within least (the same unit) where that is more
proc char_close {value expected share what {least 0}} {
    if {abs($value - $expected) > max($least, $share * abs($expected))} {
        error "$what is $value, not $expected within [expr {100 * $share}]%"
    }
}

# At the least time step the tables follow the hand figures within 2%.
case char/ideal_inverter_closed_form {
    lassign [char_ideal ideal 1.2] figures path
    set library [liberty_read::read $path]
    set cell [liberty_read::only_cell $library ideal_inv $path]
    set pin [liberty_read::group $cell pin Y]
    set timing [liberty_read::group $pin timing]
    set loads [decks::loads 0.01]
    set vdd 1.8
    foreach {i j} {2 5 5 1} {
        set load [expr {[lindex $loads $j] * 1e-12 + 1e-15}]
        char_close [lindex [liberty_read::point [liberty_read::group $timing cell_rise] $i $j] 0] [expr {10e3 * $load * log(2) * 1e9}] 0.02 "cell_rise ($i, $j)"
        char_close [lindex [liberty_read::point [liberty_read::group $timing cell_fall] $i $j] 0] [expr {5e3 * $load * log(2) * 1e9}] 0.02 "cell_fall ($i, $j)"
        char_close [lindex [liberty_read::point [liberty_read::group $timing rise_transition] $i $j] 0] [expr {10e3 * $load * log(4) * 1e9}] 0.02 "rise_transition ($i, $j)"
        char_close [lindex [liberty_read::point [liberty_read::group $timing fall_transition] $i $j] 0] [expr {5e3 * $load * log(4) * 1e9}] 0.02 "fall_transition ($i, $j)"
    }
    set power [liberty_read::group $pin internal_power]
    char_close [lindex [liberty_read::point [liberty_read::group $power rise_power] 3 3] 0] [expr {1e-15 * $vdd * $vdd * 1e12}] 0.03 "rise_power (3, 3)"
    set fall [lindex [liberty_read::point [liberty_read::group $power fall_power] 3 3] 0]
    expect {abs($fall) < 0.03 * 1e-15 * $vdd * $vdd * 1e12} "fall_power (3, 3) is $fall, not about 0"
    set input [liberty_read::group $cell pin A]
    char_close [liberty_read::number $input rise_capacitance] 0.002 0.01 "rise_capacitance"
    char_close [liberty_read::number $input fall_capacitance] 0.002 0.01 "fall_capacitance"
    foreach group [liberty_read::groups $cell leakage_power] {
        set when [liberty_read::simple $group when]
        set expected [expr {$when eq "A" ? 1e-12 * $vdd * 1e9 : 2e-12 * $vdd * 1e9}]
        char_close [liberty_read::number $group value] $expected 0.01 "leakage when $when"
    }
    char_close [liberty_read::number $cell area] [expr {0.92 * 2.38}] 1e-6 area
}

# At the characteriser's own time step the stand-in's switch, which is abrupt at the input's midpoint, starts the
# output's edge up to one step late or early: every point lies within 2 ps or 5% of the hand figure.
case char/ideal_inverter_own_step {
    lassign [char_ideal ideal_own_step $decks::step_most_ps] figures path
    set library [liberty_read::read $path]
    set timing [liberty_read::group [liberty_read::group [liberty_read::only_cell $library ideal_inv $path] pin Y] timing]
    set loads [decks::loads 0.01]
    foreach {name resistance factor} [list cell_rise 10e3 [expr {log(2)}] cell_fall 5e3 [expr {log(2)}] \
        rise_transition 10e3 [expr {log(4)}] fall_transition 5e3 [expr {log(4)}]] {
        for {set i 0} {$i < [llength $decks::slews]} {incr i} {
            for {set j 0} {$j < [llength $decks::load_positions]} {incr j} {
                set value [lindex [liberty_read::point [liberty_read::group $timing $name] $i $j] 0]
                set expected [expr {$resistance * ([lindex $loads $j] * 1e-12 + 1e-15) * $factor * 1e9}]
                char_close $value $expected 0.05 "$name ($i, $j)" 0.002
            }
        }
    }
}
