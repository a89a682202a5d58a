# views made from Liberty: the reader, the Verilog models (in Icarus) and the datasheets
source char/liberty_read.tcl
source char/verilog.tcl
source char/datasheet.tcl

set views_cases tests/cases/char_views
set views_typical tt_025C_1v80

proc views_write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc views_read {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# A log folder as the leakage bench leaves it, <corner>/run.log, in a fresh run folder: each corner's log is
# tests/cases/char_views/leakage/<prefix><corner>.txt (the repository ignores *.log files).
proc views_logs {name corners {prefix ""}} {
    set folder [scratch char_views $name]
    foreach corner $corners {
        file mkdir [file join $folder $corner]
        file copy [file join $::views_cases leakage $prefix$corner.txt] [file join $folder $corner run.log]
    }
    return $folder
}

proc views_timing {cell pin} {
    set library [liberty_read::read [file join $::views_cases lib $::views_typical $cell.lib]]
    set output [liberty_read::group [liberty_read::group $library cell $cell] pin Y]
    foreach timing [liberty_read::groups $output timing] {
        if {[liberty_read::simple $timing related_pin] eq $pin} {
            return $timing
        }
    }
    error "no arc from $pin"
}

# the page must hold this line exactly
proc expect_row {page row} {
    if {[lsearch -exact [split $page \n] $row] < 0} {
        error "no line '$row' in the page:\n$page"
    }
}

# reader

case char_views/reader_nested_groups {
    set library [liberty_read::read [file join $views_cases lib $views_typical zr_nand2_1.lib]]
    expect {[dict get $library type] eq "library" && [dict get $library names] eq "test_tt_025C_1v80"} "[dict get $library type] [dict get $library names]"
    set cell [liberty_read::group $library cell zr_nand2_1]
    expect {[liberty_read::simple $cell area] eq "7.6636"}
    expect {[liberty_read::complex $library capacitive_load_unit] eq {1 pf}}
    set timing [views_timing zr_nand2_1 B]
    lassign [liberty_read::table [liberty_read::group $timing cell_fall delay_5x5]] slews loads rows
    expect {$slews eq {0.01 0.02 0.05 0.1225 0.2} && $loads eq {0.001 0.002 0.005 0.01 0.1}} "$slews / $loads"
    # B's cell_fall has the base 0.6
    expect {[lindex $rows 3 3] eq "0.633" && [lindex $rows 4 0] eq "0.64"} "$rows"
}

case char_views/reader_continued_values {
    lassign [liberty_read::table [liberty_read::group [views_timing zr_nand2_1 A] cell_rise delay_5x5]] slews loads rows
    expect {[llength $rows] == 5} "[llength $rows] rows"
    foreach row $rows {
        expect {[llength $row] == 5} "row $row"
    }
    expect {[lindex $rows 4] eq {0.14 0.141 0.142 0.143 0.144}} [lindex $rows 4]

    # a continued string, and arguments split only outside quotes
    set items [liberty_read::parse "library (x) \{\n  note : \"a, \\\n b\";\n  values(\"1, 2\", \\\n    \"3, 4\") ;\n  pair (\"x, y\", z)\n\}\n" text]
    set library [lindex $items 0 2]
    expect {[liberty_read::simple $library note] eq "a,  b"} "note '[liberty_read::simple $library note]'"
    expect {[liberty_read::complex $library values] eq {{1, 2} {3, 4}}} [liberty_read::complex $library values]
    expect {[liberty_read::complex $library pair] eq {{x, y} z}} [liberty_read::complex $library pair]
}

case char_views/reader_comment {
    set library [liberty_read::read [file join $views_cases lib $views_typical zr_nand2_1.lib]]
    set cell [liberty_read::group $library cell zr_nand2_1]
    # area, two pg_pins and three pins: the comment is no item
    expect {[llength [dict get $cell items]] == 6} "[llength [dict get $cell items]] items"
    # the two-line comment stands on lines 26 and 27
    expect {[dict get [liberty_read::group $cell pin A] line] == 28} "pin A on line [dict get [liberty_read::group $cell pin A] line]"
    expect {[dict get [liberty_read::group $cell pin B] line] == 32} "pin B on line [dict get [liberty_read::group $cell pin B] line]"
}

case char_views/reader_garbled_line {
    expect_error "*garbled.lib:5: an unparsed statement: area = 7.6636;" { liberty_read::read [file join $views_cases garbled.lib] }
}

case char_views/reader_unclosed_group {
    expect_error "*unclosed.lib:2: the group library (unclosed) opened here is not closed at the end of the file" {
        liberty_read::read [file join $views_cases unclosed.lib]
    }
}

# the whole sky130_fd_sc_hd library at tt, whose area of the peers the datasheets take
case char_views/reader_kit_library {
    set path [datasheet::kit_lib $views_typical]
    set library [liberty_read::read $path]
    set count [regexp -all -line {^\s*cell\s*\(} [views_read $path]]
    expect {[llength [liberty_read::groups $library cell]] == $count} "[llength [liberty_read::groups $library cell]] cells read, $count in the file"
    expect {[liberty_read::simple [liberty_read::group $library cell sky130_fd_sc_hd__inv_2] area] == 3.7536}
}

# Verilog models

# The input states a bench steps through: every state once in Gray-code order, then for each input and each
# state of the others in which it switches an output, that state with the input low, high and low again.
proc icarus_states {inputs outputs} {
    set count [llength $inputs]
    set states {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set gray [expr {$code ^ ($code >> 1)}]
        set state [dict create]
        set index 0
        foreach input $inputs {
            dict set state $input [expr {($gray >> ($count - 1 - $index)) & 1}]
            incr index
        }
        lappend states $state
    }
    foreach pin $inputs {
        foreach state [cells::states $inputs] {
            if {[dict get $state $pin]} {
                continue
            }
            set high [dict replace $state $pin 1]
            set switches 0
            dict for {output function} $outputs {
                if {[cells::evaluate $function $state] != [cells::evaluate $function $high]} {
                    set switches 1
                }
            }
            if {$switches} {
                lappend states $state $high $state
            }
        }
    }
    return $states
}

# A self-checking Icarus bench for a model. At every step it checks each output against the Liberty function,
# and where one input changed, that a steady output did not move and that a switching one moved after the
# specify delay of its arc and edge, rounded to the 1 ps precision.
proc icarus_bench {model} {
    set cell [dict get $model cell]
    set inputs [dict get $model inputs]
    set outputs [dict get $model outputs]
    set lines [list "`timescale 1ns / 1ps" "module bench;"]
    if {[llength $inputs]} {
        lappend lines "    reg [join $inputs {, }];"
    }
    lappend lines "    wire [join [dict keys $outputs] {, }];" "    real changed;" "    integer checks = 0;" "    integer errors = 0;"
    set connections [lmap pin [concat $inputs [dict keys $outputs]] {string cat ".$pin" "($pin)"}]
    lappend lines "    $cell dut ([join $connections {, }]);"
    dict for {output function} $outputs {
        lappend lines "    real moved_$output = -1.0;" "    always @($output) moved_$output = \$realtime;"
    }
    lappend lines "    initial begin"

    set previous ""
    foreach state [icarus_states $inputs $outputs] {
        set name [cells::state_name $state]
        set switched {}
        dict for {pin value} $state {
            if {$previous eq "" || [dict get $previous $pin] != $value} {
                lappend switched $pin
            }
        }
        if {$previous ne "" && [llength $switched] == 0} {
            continue
        }
        lappend lines "        changed = \$realtime;"
        foreach pin $switched {
            lappend lines "        $pin = [dict get $state $pin];"
        }
        lappend lines "        #5;"
        dict for {output function} $outputs {
            set value [cells::evaluate $function $state]
            lappend lines "        checks = checks + 1;" \
                "        if ($output !== 1'b$value) begin errors = errors + 1; \$display(\"FAIL state $name: $output is %b, not $value\", $output); end"
            if {$previous eq "" || [llength $switched] != 1} {
                continue
            }
            if {[cells::evaluate $function $previous] == $value} {
                lappend lines "        checks = checks + 1;" \
                    "        if (moved_$output > changed) begin errors = errors + 1; \$display(\"FAIL state $name: $output moved though its value stays\"); end"
                continue
            }
            set found ""
            foreach arc [dict get $model arcs] {
                if {[dict get $arc pin] eq $switched && [dict get $arc output] eq $output} {
                    set found $arc
                }
            }
            if {$found eq ""} {
                error "$cell: no arc from $switched to $output, which switches"
            }
            set delay [dict get $found [expr {$value ? "rise" : "fall"}]]
            set ps [expr {round($delay * 1000.0)}]
            lappend lines "        checks = checks + 1;" \
                "        if (\$rtoi((moved_$output - changed) * 1000.0 + 0.5) != $ps) begin errors = errors + 1; \$display(\"FAIL state $name: $output moved %0.4f ns after $switched, not $delay\", moved_$output - changed); end"
        }
        set previous $state
    }
    lappend lines "        \$display(\"bench: %0d checks, %0d errors\", checks, errors);" "        \$finish;" "    end" "endmodule"
    return [join $lines \n]\n
}

# Writes a cell's model and bench in folder, compiles them with -gspecify (and with USE_POWER_PINS when
# power is set) and runs them. Returns the number of checks; any failed check is an error.
proc icarus_run {folder cell liberty power} {
    set model [verilog::read_cell $cell $liberty]
    views_write [file join $folder $cell.v] [verilog::module $cell $liberty]
    views_write [file join $folder bench_$cell.v] [icarus_bench $model]
    set defines [expr {$power ? "-DUSE_POWER_PINS" : ""}]
    set binary [file join $folder $cell[expr {$power ? "_power" : ""}].vvp]
    if {[catch {exec iverilog -gspecify {*}$defines -o $binary [file join $folder bench_$cell.v] [file join $folder $cell.v] 2>@1} output]} {
        error "iverilog failed on $cell: $output"
    }
    if {[string trim $output] ne ""} {
        error "iverilog warned on $cell: $output"
    }
    if {[catch {exec vvp -n $binary 2>@1} output]} {
        error "vvp failed on $cell: $output"
    }
    if {![regexp {bench: (\d+) checks, (\d+) errors} $output -> checks errors]} {
        error "the bench of $cell printed no verdict: $output"
    }
    if {$errors != 0 || [regexp {FAIL} $output]} {
        error "the bench of $cell failed: $output"
    }
    return $checks
}

proc specify_delays {text pin output} {
    if {![regexp -line "^\\s*\\($pin => $output\\) = \\((\\S+), (\\S+)\\);\$" $text -> rise fall]} {
        error "no path from $pin to $output in:\n$text"
    }
    return [list $rise $fall]
}

# The typical point is the typical slew (0.1225 ns) and the middle load, sqrt(0.001 * 0.1) = 0.01 pF, at (3, 3).
# Each table's value there is its base plus 0.033: the bases are 0.1 (cell_rise) and 0.2 (cell_fall) for A and
# 0.5 and 0.6 for B. (3, 4) and (4, 3) would give 0.034 and 0.043, and a swapped edge the other base.
case char_views/verilog_typical_delays {
    set path [file join $views_cases lib $views_typical zr_nand2_1.lib]
    set text [verilog::module zr_nand2_1 $path]
    expect {[lindex [split $text \n] 0] eq "// generated by char/verilog.tcl from $path"} [lindex [split $text \n] 0]
    expect {[specify_delays $text A Y] eq {0.133 0.233}} [specify_delays $text A Y]
    expect {[specify_delays $text B Y] eq {0.533 0.633}} [specify_delays $text B Y]
    expect {[regexp -line {^\s*// cell_rise and cell_fall in ns at index \(3, 3\) of the tables, counted from 0: input slew 0.1225 ns, load 0.01 pF$} $text]} $text
    expect {[regexp -line {^\s*assign Y = !\(A & B\);$} $text]} $text
}

case char_views/verilog_missing_liberty {
    expect_error "zr_nand2_1: its Liberty build/tests/char_views/nothing/zr_nand2_1.lib is not there (tclsh char/char.tcl writes it)" {
        verilog::module zr_nand2_1 build/tests/char_views/nothing/zr_nand2_1.lib
    }
}

case char_views/verilog_tie_no_specify {
    set text [verilog::module zr_tiehi_1 [file join $views_cases lib $views_typical zr_tiehi_1.lib]]
    expect {![regexp {specify} $text]} $text
    expect {[regexp -line {^\s*assign HI = 1'b1;$} $text]} $text
}

case char_views/verilog_icarus_test_tables {
    set folder [scratch char_views icarus_test_tables]
    set checks [icarus_run $folder zr_nand2_1 [file join $views_cases lib $views_typical zr_nand2_1.lib] 0]
    # 00 01 11 10 in Gray code, then 01 11 01 for A and 10 11 10 for B: the first state and the two states
    # reached by changing both inputs check their value alone, and the seven steps of one input also check an
    # edge or a steady output
    expect {$checks == 17} "$checks checks"
}

# the models of every characterised cell, from the built Liberty, with and without USE_POWER_PINS
case char_views/verilog_icarus_built {
    set folder [scratch char_views icarus_built]
    foreach cell [cells::names] {
        foreach power {0 1} {
            set checks [icarus_run $folder $cell [file join build lib $views_typical $cell.lib] $power]
            expect {$checks >= 1} "$cell: $checks checks"
        }
    }
}

# datasheets

set views_kit [file join $views_cases kit]

proc views_page {cell corners logs} {
    return [datasheet::page [datasheet::figures $cell $corners [file join $::views_cases lib] $logs $::views_kit]]
}

# a table of the test kit's peer: cell_rise and the like of the arc from pin, in its nth timing group from 0
proc views_kit_table {corner pin table {nth 0}} {
    set path [datasheet::kit_lib $corner $::views_kit]
    set library [liberty_read::read $path]
    set output [liberty_read::group [liberty_read::group $library cell sky130_fd_sc_hd__nand2_1] pin Y]
    set timings {}
    foreach timing [liberty_read::groups $output timing] {
        if {[liberty_read::simple $timing related_pin] eq $pin} {
            lappend timings $timing
        }
    }
    return [datasheet::kit_table $library [liberty_read::group [lindex $timings $nth] $table]]
}

proc views_thresholds {} {
    return {input_threshold_pct_rise 50 output_threshold_pct_rise 50 slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80}
}

proc expect_near {value expected what} {
    if {![string is double -strict $value] || abs($value - $expected) > 1e-12} {
        error "$what is $value, not $expected"
    }
}

# The figures below are the inputs' own: the logs give ours, the peer's and the ratio per state (ours never equal
# to the peer's), and the margin state as an index. 7.6636 / 3.7536 = 2.0417. The test tables' value at (3, 3)
# is the table's base plus 0.033 ns, the bases rising by 0.1 from A's cell_rise, and 1 or 2 more at ss or ff.
case char_views/datasheet_test_figures {
    set logs [views_logs test_figures [datasheet::corners]]
    set page [views_page zr_nand2_1 [datasheet::corners] $logs]
    expect {[string match "<!-- generated by char/datasheet.tcl from * and the leakage bench's run in $logs *-->" [lindex [split $page \n] 0]]} [lindex [split $page \n] 0]
    expect_row $page "| A | input | 1.100 | 2.100 | 3.100 |"
    expect_row $page "| 7.6636 | 3.7536 | 2.042 |"
    expect_row $page "| Corner | A | B | zr_nand2_1 (fA) | sky130_fd_sc_hd__nand2_1 (fA) | Ratio |"
    expect_row $page "| tt_025C_1v80 | 0 | 1 | 11 | 30 | 0.367 |"
    expect_row $page "| ss_100C_1v60 | 1 | 0 | 125 | 150 | 0.833 |"
    expect_row $page "| ff_n40C_1v95 | 0 | 0 | 0.2 | 0.5 | not printed |"
    expect_row $page "| ss_100C_1v60 | 25 | 1 0 |"
    expect_row $page "| ff_n40C_1v95 | 0.3 | 0 0 |"
    expect_row $page "| A to Y | negative unate | tt_025C_1v80 | 133.0 | 233.0 | 333.0 | 433.0 |"
    expect_row $page "| B to Y | negative unate | ss_100C_1v60 | 1533.0 | 1633.0 | 1733.0 | 1833.0 |"
    expect_row $page "| B to Y | negative unate | ff_n40C_1v95 | 2533.0 | 2633.0 | 2733.0 | 2833.0 |"

    # The peer's figures from the test kit at the typical point (0.1225 ns, 0.01 pF) lie t = (0.1225 - 0.05) /
    # (0.3 - 0.05) = 0.29 of the way along its slews and u = (0.01 - 0.004) / (0.02 - 0.004) = 0.375 along its
    # loads, so the pattern P gives 0.71 * 0.375 * 0.1 + 0.29 * 0.625 * 0.4 + 0.29 * 0.375 * 0.6 = 0.164375 ns,
    # and each table that P plus its constant.
    expect {[string match "* the area and timing of sky130_fd_sc_hd__nand2_1 in $views_kit/sky130_fd_sc_hd__tt_025C_1v80.lib, *" [lindex [split $page \n] 0]]} [lindex [split $page \n] 0]
    expect_row $page "### sky130_fd_sc_hd__nand2_1"
    expect_row $page "| Arc | Corner | Rise delay (ps) | Fall delay (ps) | Rise transition (ps) | Fall transition (ps) |"
    expect_row $page "| A to Y | tt_025C_1v80 | 264.4 | 364.4 | 464.4 | 564.4 |"
    expect_row $page "| A to Y | ss_100C_1v60 | 1264.4 | 1364.4 | 1464.4 | 1564.4 |"
    expect_row $page "| B to Y | tt_025C_1v80 | 764.4 | 814.4 | 964.4 | 1014.4 |"
    expect_row $page "| B to Y | ss_100C_1v60 | 1764.4 | 1814.4 | 1964.4 | 2014.4 |"
    expect {[regexp {while ours come from simulating our extracted netlists, so the two differ in method\.} $page]} $page
    expect_row $page "The kit gives the peer's arc from B to Y in 2 timing groups (unconditional and when A) at tt_025C_1v80 and ss_100C_1v60, and each of its figures above is the greatest over them."
    expect {![regexp {arc from A to Y in} $page]} $page
}

# The test kit's tables at the typical test point (0.1 ns, 0.008 pF) lie t = (0.1 - 0.05) / (0.3 - 0.05) = 0.2 of
# the way along the slews and u = (0.008 - 0.004) / (0.02 - 0.004) = 0.25 along the loads. The weights of the
# four points are 0.8 * 0.75 = 0.6, 0.8 * 0.25 = 0.2 (the greater load), 0.2 * 0.75 = 0.15 (the greater slew)
# and 0.2 * 0.25 = 0.05, so the pattern P gives 0.6 * 0 + 0.2 * 0.1 + 0.15 * 0.4 + 0.05 * 0.6 = 0.11 ns and a
# table P + c gives 0.11 + c. Swapped indices would give 0.6 * 0 + 0.15 * 0.1 + 0.2 * 0.4 + 0.05 * 0.6 = 0.125.
case char_views/datasheet_interpolate_between {
    expect_near [datasheet::interpolate [views_kit_table $views_typical A cell_rise] 0.1 0.008 test] 0.21 "cell_rise"
    expect_near [datasheet::interpolate [views_kit_table $views_typical A cell_fall] 0.1 0.008 test] 0.31 "cell_fall"
    set arcs [datasheet::peer_arcs sky130_fd_sc_hd__nand2_1 $views_typical [datasheet::kit_lib $views_typical $views_kit] \
        {{A Y}} 0.1 0.008 [views_thresholds]]
    foreach table {cell_rise cell_fall rise_transition fall_transition} expected {0.21 0.31 0.41 0.51} {
        expect_near [dict get $arcs {A Y} tables $table] $expected "A to Y $table"
    }
    expect {[dict get $arcs {A Y} reason] eq "" && [dict get $arcs {A Y} conditions] eq {{}}} $arcs
}

# on a table point the table's own value, exactly
case char_views/datasheet_interpolate_on_point {
    set table [views_kit_table $views_typical A cell_rise]
    foreach {slew load expected} {0.05 0.004 0.1  0.3 0.02 0.7  0.3 0.004 0.5  0.05 0.02 0.2  1.0 0.1 2} {
        set value [datasheet::interpolate $table $slew $load test]
        expect {$value == $expected} "($slew ns, $load pF) gives $value, not $expected"
    }
}

# A point outside the table is refused, not extrapolated, and the page says why the peer's figure is missing:
# B's loads at ff_n40C_1v95 end at 0.006 pF.
case char_views/datasheet_interpolate_outside {
    set table [views_kit_table $views_typical A cell_rise]
    expect_error "test: the load 0.2 pF lies outside the table's loads from 0.004 to 0.1 pF, and the kit's tables are not extrapolated" {
        datasheet::interpolate $table 0.3 0.2 test
    }
    expect {$::errorCode eq {DATASHEET OUTSIDE}} $::errorCode
    expect_error "test: the input slew 0.01 ns lies outside the table's input slews from 0.05 to 1.0 ns, and the kit's tables are not extrapolated" {
        datasheet::interpolate $table 0.01 0.008 test
    }

    set page [views_page zr_nand2_1 [datasheet::corners] [views_logs outside [datasheet::corners]]]
    expect_row $page "| A to Y | ff_n40C_1v95 | 2264.4 | 2364.4 | 2464.4 | 2564.4 |"
    expect_row $page "| B to Y | ff_n40C_1v95 | outside | outside | outside | outside |"
    expect {[regexp -line "^Where a figure of the peer reads outside, it is missing for this reason \\($views_kit/sky130_fd_sc_hd__ff_n40C_1v95.lib:\\d+: cell_rise of sky130_fd_sc_hd__nand2_1 from B to Y: the load 0.01 pF lies outside the table's loads from 0.001 to 0.006 pF, and the kit's tables are not extrapolated\\)\\.\$" $page]} $page
}

# B's rise figures are the greater in its group when A and its fall figures in its unconditional group, and the
# groups stand in one order at tt_025C_1v80 and in the other at ss_100C_1v60.
case char_views/datasheet_peer_slowest {
    foreach corner {tt_025C_1v80 ss_100C_1v60} offset {0 1} conditions {{A {}} {{} A}} {
        set arcs [datasheet::peer_arcs sky130_fd_sc_hd__nand2_1 $corner [datasheet::kit_lib $corner $views_kit] \
            {{B Y}} 0.1 0.008 [views_thresholds]]
        foreach table {cell_rise cell_fall rise_transition fall_transition} expected {0.71 0.76 0.91 0.96} {
            expect_near [dict get $arcs {B Y} tables $table] [expr {$expected + $offset}] "B to Y $table at $corner"
        }
        expect {[dict get $arcs {B Y} conditions] eq $conditions} "$corner: [dict get $arcs {B Y} conditions]"
    }
    # each group alone, to show that the greatest is taken from both
    expect_near [datasheet::interpolate [views_kit_table $views_typical B cell_rise 1] 0.1 0.008 test] 0.66 "the second group's cell_rise"
    expect_near [datasheet::interpolate [views_kit_table $views_typical B cell_fall 0] 0.1 0.008 test] 0.61 "the first group's cell_fall"
}

# each corner's kit Liberty is read once in a run of several pages
case char_views/datasheet_kit_read_once {
    set logs [views_logs read_once [datasheet::corners]]
    set datasheet::kit_libraries [dict create]
    set ::views_reads {}
    trace add execution liberty_read::read enter {apply {{command operation} {lappend ::views_reads [lindex $command 1]}}}
    try {
        datasheet::write {zr_nand2_1 zr_nand2_1} [datasheet::corners] [file join $views_cases lib] $logs $views_kit \
            [scratch char_views read_once_pages]
    } finally {
        trace remove execution liberty_read::read enter {apply {{command operation} {lappend ::views_reads [lindex $command 1]}}}
    }
    foreach corner [datasheet::corners] {
        set path [datasheet::kit_lib $corner $views_kit]
        set count [llength [lsearch -all -exact $::views_reads $path]]
        expect {$count == 1} "$path read $count times"
    }
}

case char_views/datasheet_tie {
    set page [views_page zr_tiehi_1 [list $views_typical] [views_logs tie [list $views_typical]]]
    expect_row $page "| Corner | zr_tiehi_1 (fA) | sky130_fd_sc_hd__conb_1 (fA) | Ratio |"
    expect_row $page "| tt_025C_1v80 | 0.5 | 0.25 | not printed |"
    expect {![regexp {## Timing} $page]} $page
}

case char_views/datasheet_missing_log {
    set folder [views_logs missing_log [list $views_typical]]
    expect_error "zr_nand2_1 at ss_100C_1v60: the leakage bench's log $folder/ss_100C_1v60/run.log is not there*" {
        views_page zr_nand2_1 [list $views_typical ss_100C_1v60] $folder
    }
}

case char_views/datasheet_garbled_figure {
    set folder [views_logs garbled_figure [list $views_typical] garbled_]
    expect_error "zr_nand2_1 at tt_025C_1v80: zr_nand2_1_01_fa is '1.1.0' in $folder/tt_025C_1v80/run.log, which is not a number" {
        views_page zr_nand2_1 [list $views_typical] $folder
    }
}

case char_views/datasheet_missing_figure {
    set folder [views_logs missing_figure [list $views_typical]]
    set text [views_read [file join $folder $views_typical run.log]]
    views_write [file join $folder $views_typical run.log] [regsub -line {^zr_nand2_1_peer_10_fa = .*$} $text ""]
    expect_error "zr_nand2_1 at tt_025C_1v80: $folder/tt_025C_1v80/run.log has no figure zr_nand2_1_peer_10_fa" {
        views_page zr_nand2_1 [list $views_typical] $folder
    }
}

case char_views/datasheet_ngspice_error {
    set folder [views_logs ngspice_error [list $views_typical]]
    set text [views_read [file join $folder $views_typical run.log]]
    views_write [file join $folder $views_typical run.log] "Error: The operating point could not be simulated successfully.\n$text"
    expect_error "zr_nand2_1 at tt_025C_1v80: $folder/tt_025C_1v80/run.log holds an ngspice error (Error: The operating point*" {
        views_page zr_nand2_1 [list $views_typical] $folder
    }
}

case char_views/datasheet_nokit {
    set logs [views_logs nokit [list $views_typical]]
    expect_error "nokit is no corner of the template*" {
        views_page zr_nand2_1 [list $views_typical nokit] $logs
    }
    set folder [file join $::env(PDK_ROOT) nokit libs.ref sky130_fd_sc_hd lib]
    expect_error "the kit's Liberty $folder/sky130_fd_sc_hd__tt_025C_1v80.lib is not there, so the timing of sky130_fd_sc_hd__nand2_1 at tt_025C_1v80 is unknown" {
        datasheet::figures zr_nand2_1 [list $views_typical] [file join $views_cases lib] $logs $folder
    }
    expect_error "the kit's Liberty $folder/sky130_fd_sc_hd__tt_025C_1v80.lib is not there, so the area of sky130_fd_sc_hd__conb_1 is unknown" {
        datasheet::figures zr_tiehi_1 [list $views_typical] [file join $views_cases lib] $logs $folder
    }

    # a kit folder that holds the typical corner's Liberty alone
    set logs [views_logs nokit_ss [datasheet::corners]]
    set partial [file join [scratch char_views nokit_partial] nokit]
    file mkdir $partial
    file copy [datasheet::kit_lib $views_typical $views_kit] $partial
    expect_error "the kit's Liberty $partial/sky130_fd_sc_hd__ss_100C_1v60.lib is not there, so the timing of sky130_fd_sc_hd__nand2_1 at ss_100C_1v60 is unknown" {
        datasheet::figures zr_nand2_1 [datasheet::corners] [file join $views_cases lib] $logs $partial
    }
}

# The characteriser's static deck and the leakage bench measure the same supply current (VPWR plus VPB) of the
# same extracted netlist with the same gmin. The Liberty holds it times VDD in nW; the bench prints it in fA.
case char_views/leakage_liberty_against_bench {
    set path [file join build lib $views_typical zr_inv_2.lib]
    set log [file join build signoff zr.sim.leakage spec leakage $views_typical run.log]
    set library [liberty_read::read $path]
    set vdd [liberty_read::number $library nom_voltage]
    set cell [liberty_read::group $library cell zr_inv_2]
    set found {}
    foreach group [liberty_read::groups $cell leakage_power] {
        if {[liberty_read::simple $group when] eq "!A"} {
            lappend found [liberty_read::number $group value]
        }
    }
    expect {[llength $found] == 1} "$path has [llength $found] leakage_power groups when !A"
    set liberty_nw [lindex $found 0]
    if {![file readable $log]} {
        error "$log is not there (signoff sim signoff/zr.toml leakage writes it)"
    }
    set bench_fa [deck::figure [deck::read_log $log "zr_inv_2 at $views_typical"] $log "zr_inv_2 at $views_typical" zr_inv_2_0_fa]
    set bench_nw [expr {$bench_fa * 1e-15 * $vdd * 1e9}]
    set ratio [expr {$liberty_nw / $bench_nw}]
    expect {abs($ratio - 1.0) <= 0.02} "zr_inv_2 with A=0 at $views_typical: the Liberty's $liberty_nw nW is [format %.4f $ratio] times the bench's $bench_fa fA times $vdd V ($bench_nw nW), not within 2%"
}
