# the leakage bench's deck on stand-in resistors whose currents follow from Ohm's law

proc bench_run {name cells} {
    set folder [file join build tests leakage $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open benches/leakage.sp]
    set deck [read $handle]
    close $handle
    set lines [split $deck \n]
    set deck [join [linsert $lines 1 ".param vdd=1.8" ".include [file normalize $cells]"] \n]
    set handle [open [file join $folder deck.sp] w]
    puts $handle $deck
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    if {$status || [regexp {(?i)error} $output]} {
        error "ngspice failed on $name: [string range $output 0 400]"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+_fa) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

# 1.8 V across 1.8e14 ohm is 10 fA and across 3.6e14 ohm 5 fA, plus the shunts on the two supply nodes
# (2 x 1.8 V / 1e19 ohm = 0.00036 fA)
case leakage_bench/hand_currents {
    set figures [bench_run hand tests/cases/leakage/resistors.spice]
    set base [dict get $figures zr_base_fa]
    expect {abs($base - 15.00036) < 0.001} "zr_base_fa = $base, not 15.00036"
    set tap [dict get $figures zr_tap_1_fa]
    expect {abs($tap - 1.00018) < 0.0001} "zr_tap_1_fa = $tap, not 1.00018"
}

# current that leaves VPWR and returns through VPB is no supply current
case leakage_bench/supplies_summed {
    set figures [bench_run between tests/cases/leakage/between_supplies.spice]
    expect {[dict get $figures zr_base_fa] < 0.001} "zr_base_fa = [dict get $figures zr_base_fa]"
}

case leakage_bench/missing_cell_fails {
    expect_error "ngspice failed on missing*" { bench_run missing tests/cases/leakage/nothing.spice }
}
