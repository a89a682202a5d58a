# the tables bench: its allowance, picks and readers, OpenSTA against a hand interpolation, a stand-in with a closed form, and two earlier Liberty files
source tests/bench_runs.tcl
source benches/tables_post.tcl
source char/liberty_read.tcl

set tables_corner tt_025C_1v80

proc tables_write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

case tables_bench/deck_is_generated {
    set status [catch {exec tclsh benches/tables.tcl check 2>@1} output]
    expect {$status == 0} "benches/tables.sp is not what benches/tables.tcl writes (tclsh benches/tables.tcl): $output"
}

case tables_bench/axis_positions {
    set axis {0.01 0.04 1.0}
    expect {[tables::axis_value $axis 1] == 0.04}
    expect {[tables::axis_value $axis last] == 1.0}
    expect {abs([tables::axis_value $axis 1.5] - 0.2) < 1e-9} [tables::axis_value $axis 1.5]
    expect {abs([tables::axis_value $axis 0.5] - 0.02) < 1e-9} [tables::axis_value $axis 0.5]
    expect_error "*neither an index nor halfway*" { tables::axis_value $axis 0.3 }
    expect_error "*'2.5' is no position*" { tables::axis_value $axis 2.5 }
    expect_error "*'-1' is no position*" { tables::axis_value $axis -1 }
    expect_error "*'nokit' is no position*" { tables::axis_value $axis nokit }
    expect_error "*kind 'middle'*" { tables::point_list {middle 0 0} }
}

# 5% of 100 ps is 5 ps, and 2 ps is the least allowance, in either sense and for a negative delay
case tables_bench/allowance_at_limits {
    expect {[tables::error_share 105.0 100.0] <= 1.0} [tables::error_share 105.0 100.0]
    expect {[tables::error_share 105.01 100.0] > 1.0} [tables::error_share 105.01 100.0]
    expect {[tables::error_share 94.99 100.0] > 1.0} [tables::error_share 94.99 100.0]
    expect {[tables::error_share 22.0 20.0] <= 1.0} [tables::error_share 22.0 20.0]
    expect {[tables::error_share 22.01 20.0] > 1.0} [tables::error_share 22.01 20.0]
    expect {[tables::error_share 17.99 20.0] > 1.0} [tables::error_share 17.99 20.0]
    expect {abs([tables::error_share -63.0 -60.0] - 1.0) < 1e-9} [tables::error_share -63.0 -60.0]
    expect {[tables::error_share -63.01 -60.0] > 1.0} [tables::error_share -63.01 -60.0]
}

# the deck's figures of zr_aoi21_1's B1 arc, every side state alike but one
proc tables_values {instances slow_tag delay transition} {
    set values [dict create]
    foreach name [tables::figures $instances] {
        dict set values $name [expr {[string match *_transition_ps $name] ? 50.0 : 100.0}]
    }
    foreach name [tables::figures $instances] {
        if {[string match ${slow_tag}_p0_rise_* $name]} {
            dict set values $name [expr {[string match *_transition_ps $name] ? $transition : $delay}]
        }
    }
    return $values
}

# the slowest side state sets each figure, whichever order the side states come in
case tables_bench/slowest_side_both_orders {
    set instances [lsearch -all -inline -glob [tables::instances zr_aoi21_1] {*pin B1*}]
    expect {[llength $instances] == 3} $instances
    set values [tables_values $instances zr_aoi21_1_b1_01 130.0 70.0]
    foreach order [list $instances [lreverse $instances]] {
        set simulated [tables::simulated $order $values]
        expect {[dict get $simulated {zr_aoi21_1 B1 Y p0 rise} delay] == 130.0} [dict get $simulated {zr_aoi21_1 B1 Y p0 rise}]
        expect {[dict get $simulated {zr_aoi21_1 B1 Y p0 rise} transition] == 70.0}
        expect {[dict get $simulated {zr_aoi21_1 B1 Y p0 fall} delay] == 100.0}
    }
}

# the worst share of a cell and kind, whichever order the entries come in
case tables_bench/worst_share_both_orders {
    set points {settled 0 0 between 0.5 0.5}
    set simulated [dict create]
    set readings [dict create]
    set queries {}
    foreach {instance pin table_delay} {u0 A1 100.0 u1 A2 104.0 u2 A1 130.0 u3 A2 100.0} point {p0 p0 p1 p1} {
        foreach edge {rise fall} {
            dict set simulated [list zr_aoi21_1 $pin Y $point $edge] [dict create delay 100.0 transition 50.0]
            dict set readings $instance $edge [dict create delay $table_delay transition 50.0]
        }
        lappend queries [list $instance zr_aoi21_1 $pin Y $point 0.01 0.0005]
    }
    foreach order [list $queries [lreverse $queries]] {
        lassign [tables::compare $simulated $order $readings $points] rows worst
        expect {abs([dict get $worst zr_aoi21_1 settled] - 0.8) < 1e-9} $worst
        expect {abs([dict get $worst zr_aoi21_1 between] - 6.0) < 1e-9} $worst
        expect {[llength $rows] == 16} [llength $rows]
    }
}

case tables_bench/log_refusals {
    set folder [scratch tables_bench log]
    set path [file join $folder run.log]
    tables_write $path "Note: ngspice's own line\na_ps = 12.5\nb_ps = 1.0x\n"
    expect_error "*b_ps is '1.0x' in *, which is not a number" { tables::read_log $path {a_ps b_ps} }
    tables_write $path "a_ps = 12.5\na_ps = 12.6\n"
    expect_error "*a_ps is printed more than once*" { tables::read_log $path {a_ps} }
    tables_write $path "a_ps = 12.5\n"
    expect_error "*run.log has no figure b_ps" { tables::read_log $path {a_ps b_ps} }
    expect {[tables::read_log $path {}] eq ""}
    tables_write $path "a_ps = nan\n"
    expect_error "*a_ps is 'nan'*" { tables::read_log $path {a_ps} }
    tables_write $path "a_ps = 12.5\nError: measure a failed\n"
    expect_error "*holds an ngspice error*" { tables::read_log $path {a_ps} }
    expect_error "*nothing.log is not there*" { tables::read_log [file join $folder nothing.log] {a_ps} }
}

set tables_sta_arc "A ^ -> Y v\nDelay = 0.05\n\nSlew = 0.02\nA v -> Y ^\nDelay = 0.07\nSlew = 0.03\n"

case tables_bench/sta_reading_refusals {
    set queries [list [list u0 zr_inv_2 A Y p0 0.01 0.0005]]
    set readings [tables::read_sta "query u0\n$::tables_sta_arc" $queries]
    expect {abs([dict get $readings u0 rise delay] - 70.0) < 1e-9} $readings
    expect {abs([dict get $readings u0 fall transition] - 20.0) < 1e-9} $readings
    expect_error "OpenSTA: Warning: *" { tables::read_sta "Warning: no table\nquery u0\n$::tables_sta_arc" $queries }
    expect_error "*no transition of u0*rise edge" {
        tables::read_sta "query u0\nA ^ -> Y v\nDelay = 0.05\nSlew = 0.02\nA v -> Y ^\nDelay = 0.07\n" $queries
    }
    expect_error "*outside an arc" { tables::read_sta "query u0\nDelay = 0.05\n" $queries }
    expect_error "*before any query*" { tables::read_sta $::tables_sta_arc $queries }
    expect_error "*holds no number" { tables::read_sta "query u0\nA ^ -> Y v\nDelay = 0.0x5\n" $queries }
    expect_error "*delay of u0 on its fall edge twice" {
        tables::read_sta "query u0\n$::tables_sta_arc\nA ^ -> Y v\nDelay = 0.05\n" $queries
    }
    expect_error "*no delay of u1*" { tables::read_sta "query u0\n$::tables_sta_arc" [concat $queries [list {u1 zr_inv_2 A Y p1 0.01 0.0005}]] }
}

case tables_bench/missing_inputs {
    set saved $tables::liberty
    set tables::liberty tests/cases/tables/{cell}__{corner}__nothing.lib
    set outcome [catch { tables::sta_files [tables::instances zr_inv_2] $::tables_corner } message]
    set tables::liberty $saved
    expect {$outcome == 1 && [string match "*nothing.lib is not there*" $message]} $message
    expect_error "SIGNOFF_DIR is not set*" { tables::post "" $::tables_corner }
    expect_error "SIGNOFF_CORNER is not set*" { tables::post [scratch tables_bench no_corner] "" }
    expect_error "nokit is no corner*" { tables::post [scratch tables_bench no_corner] nokit }
    expect_error "*run.log is not there*" { tables::post [scratch tables_bench no_log] $::tables_corner zr_inv_2 }
}

# OpenSTA's reading between index points is the bilinear interpolation of the four entries around the point, and
# at an index point the entry itself
case tables_bench/sta_reading_against_hand {
    set path lib/$::tables_corner/zr_inv_2.lib
    set library [liberty_read::read $path]
    set timing [liberty_read::group [liberty_read::group [liberty_read::only_cell $library zr_inv_2 $path] pin Y] timing]
    set points {between 5.5 2.5 settled 3 3}
    set folder [scratch tables_bench sta]
    lassign [tables::sta_files [tables::instances zr_inv_2] $::tables_corner $points] verilog script queries
    set readings [tables::read_sta [tables::run_sta $folder $verilog $script] $queries]
    lassign [lindex $queries 0] instance cell pin output name slew load
    foreach {table edge figure} {cell_fall fall delay cell_rise rise delay fall_transition fall transition} {
        lassign [liberty_read::table [liberty_read::group $timing $table]] slews loads rows
        set x0 [lindex $slews 5]
        set x1 [lindex $slews 6]
        set y0 [lindex $loads 2]
        set y1 [lindex $loads 3]
        set u [expr {($slew - $x0) / ($x1 - $x0)}]
        set v [expr {($load - $y0) / ($y1 - $y0)}]
        set hand [expr {1000.0 * ((1 - $u) * (1 - $v) * [lindex $rows 5 2] + (1 - $u) * $v * [lindex $rows 5 3] \
            + $u * (1 - $v) * [lindex $rows 6 2] + $u * $v * [lindex $rows 6 3])}]
        set read [dict get $readings $instance $edge $figure]
        expect {abs($read - $hand) < 0.002} "$table at $slew ns and $load pF: OpenSTA read $read ps, the interpolation gives $hand ps"
        set entry [expr {1000.0 * [lindex $rows 3 3]}]
        set read [dict get $readings [lindex $queries 1 0] $edge $figure]
        expect {abs($read - $entry) < 0.002} "$table at index (3, 3): OpenSTA read $read ps, the entry is $entry ps"
    }
}

# A stand-in inverter (tests/cases/char/ideal_inv.spice) switches at the input's midpoint and pulls Y up through
# 10 kohm and down through 5 kohm onto the load and 1 fF of its own, so its delay is R C ln 2 and its transition
# R C ln 4. At a largest step of 1.2 ps the bench's figures follow them within 2%.
case tables_bench/ideal_inverter_closed_form {
    set saved [list $cells::cells $decks::step_most_ps]
    dict set cells::cells ideal_inv {outputs {Y {!A}} max_load 0.01}
    set decks::step_most_ps 1.2
    set netlists [list tests/cases/char/ideal_inv.spice]
    set points {settled 2 5 settled 5 1 between 3.5 2.5}
    set outcome [catch {
        set instances [tables::instances ideal_inv $netlists]
        set run [bench_run tables_bench ideal [bench_text [tables::deck ideal_inv $netlists $points] \
            [list ".param vdd=1.8" ".include [file normalize tests/cases/char/ideal_inv.spice]"]] \
            [tables::figures $instances $points]]
        set simulated [tables::simulated $instances [dict get $run values] $points]
        set loads [decks::loads 0.01]
    } message]
    lassign $saved cells::cells decks::step_most_ps
    if {$outcome} {
        error $message
    }
    foreach {name position} {p0 5 p1 1 p2 2.5} {
        set load [expr {[tables::axis_value $loads $position] * 1e-12 + 1e-15}]
        foreach {edge resistance} {rise 10e3 fall 5e3} {
            set delay [dict get $simulated [list ideal_inv A Y $name $edge] delay]
            set transition [dict get $simulated [list ideal_inv A Y $name $edge] transition]
            set hand [expr {$resistance * $load * log(2) * 1e12}]
            expect {abs($delay - $hand) <= 0.02 * $hand} "$name $edge delay $delay ps, the closed form $hand ps"
            set hand [expr {$resistance * $load * log(4) * 1e12}]
            expect {abs($transition - $hand) <= 0.02 * $hand} "$name $edge transition $transition ps, the closed form $hand ps"
        }
    }
}

# The slowest side state's figures of the instances at the points, from one run of the bench's deck on the
# extracted netlists of cells at tt_025C_1v80
proc tables_simulate {name cells instances points} {
    set netlists [bench_extracted $cells]
    set header [concat [bench_kit $zr::gmin] [lmap netlist $netlists {string cat ".include " $netlist}]]
    set run [bench_run tables_bench $name [bench_text [tables::deck $cells $netlists $points] $header] \
        [tables::figures [tables::instances $cells] $points]]
    return [tables::simulated $instances [dict get $run values] $points]
}

# each cell's greatest share at each kind of point, against the Liberty that pattern names
proc tables_worst {name instances simulated points pattern} {
    set saved $tables::liberty
    set tables::liberty $pattern
    set outcome [catch {
        lassign [tables::sta_files $instances $::tables_corner $points] verilog script queries
        set readings [tables::read_sta [tables::run_sta [scratch tables_bench $name] $verilog $script] $queries]
        lassign [tables::compare $simulated $queries $readings $points] rows worst
    } message]
    set tables::liberty $saved
    if {$outcome} {
        error $message
    }
    return $worst
}

# zr_aoi21_1's Liberty from before every edge started from a settled input
# (tests/cases/tables/zr_aoi21_1__tt_025C_1v80__unsettled.lib) misses at the lightest load, where the pull-up's
# inner node must first recharge, and the Liberty that the characteriser writes now holds there.
case tables_bench/unsettled_liberty_misses {
    set points {settled 0 0 settled last 0}
    set instances [lsearch -all -inline -glob [tables::instances zr_aoi21_1] {*pin A1*}]
    set simulated [tables_simulate unsettled zr_aoi21_1 $instances $points]
    set old [tables_worst sta_unsettled $instances $simulated $points tests/cases/tables/{cell}__{corner}__unsettled.lib]
    set now [tables_worst sta_settled $instances $simulated $points lib/{corner}/{cell}.lib]
    expect {[dict get $old zr_aoi21_1 settled] > 2.0} $old
    expect {[dict get $now zr_aoi21_1 settled] <= 1.0} $now
}

# zr_inv_2's Liberty on the kit's seven slews and seven loads (tests/cases/tables/zr_inv_2__tt_025C_1v80__coarse.lib)
# draws a straight line between 0.6507 and 1.5 ns where the fall delay bends, so OpenSTA's reading at 0.988 ns and
# 4.731 fF misses ngspice by more than the allowance. On the characteriser's axes now both values are index points.
case tables_bench/coarse_liberty_misses_between {
    set points {between 9 4}
    lassign [lindex [tables::point_list $points] 0] name kind slew_position load_position slew
    set load [tables::load zr_inv_2 $load_position]
    expect {$slew == 0.988 && abs($load - 0.004731) < 1e-6} "the point is $slew ns and $load pF, not 0.988 ns and 0.004731 pF"
    set instances [tables::instances zr_inv_2]
    set simulated [tables_simulate coarse zr_inv_2 $instances $points]
    set old [tables_worst sta_coarse $instances $simulated $points tests/cases/tables/{cell}__{corner}__coarse.lib]
    set now [tables_worst sta_dense $instances $simulated $points lib/{corner}/{cell}.lib]
    expect {[dict get $old zr_inv_2 between] > 1.3} $old
    expect {[dict get $now zr_inv_2 between] <= 1.0} $now
}
