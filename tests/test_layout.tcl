# layout procs
source tests/magic.tcl

namespace eval layout_stub {
    variable boxes {}
}

case layout/off_grid_refused {
    namespace eval :: { source layout/zr.tcl }
    set zr::cell stub
    proc ::box {args} { lappend layout_stub::boxes $args }
    zr::rect 0 0 0.46 2.38
    expect_error "*0.461 um is off the 0.005 um grid*" { zr::rect 0 0 0.461 2.38 }
    expect_error "*0.004 um is off the 0.005 um grid*" { zr::rect 0.004 0 0.46 2.38 }
    expect {[llength $layout_stub::boxes] == 1}
    rename ::box {}
}

proc device_run {type w l} {
    lassign [magic_run layout_device [file normalize tests/layout_device.tcl] [list ZR_TYPE $type ZR_W $w ZR_L $l]] failed output
    if {$failed} {
        error "Magic failed: [string range $output end-300 end]"
    }
    if {[regexp -line {^REFUSED (.*)$} $output -> why]} {
        return "refused: $why"
    }
    if {[regexp -line {^DRAWN$} $output]} {
        return drawn
    }
    error "Magic printed neither DRAWN nor REFUSED"
}

# the gencell clamps W and L to its minimum; the proc must refuse rather than draw another size
case layout/device_at_minimum {
    expect {[device_run nfet 0.36 0.18] eq "drawn"}
    expect {[device_run pfet 0.36 0.15] eq "drawn"}
}

case layout/device_below_minimum_refused {
    expect {[string match "refused:*changed w from 0.355*" [device_run nfet 0.355 0.18]]}
    expect {[string match "refused:*changed l from 0.145*" [device_run pfet 0.36 0.145]]}
}

# the tap pitch assumes a tap contact centred in a one-site cell
case layout/tap_contact_centred {
    set script {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell("zr_tap_1")
region = lambda number, datatype: db.Region(top.begin_shapes_rec(layout.find_layer(number, datatype)))
contacts = region(66, 44) & region(65, 44)
print(" ".join(str((box.left + box.right) / 2) for box in (polygon.bbox() for polygon in contacts.each())))
}
    set centres [exec $::env(PYTHON_EXE) -c $script build/gds/zr_tap_1.gds]
    expect {[llength $centres] == 2} "tap contacts: $centres"
    foreach centre $centres {
        expect {$centre == 230.0} "a tap contact centred at $centre nm"
    }
}

# a cell source that fails must fail the build
case layout/build_stops_on_error {
    set copy [file normalize build/tests/layout_copy]
    file delete -force $copy
    file mkdir $copy
    file copy layout tech qa $copy
    set handle [open [file join $copy layout cells zr_broken.tcl] w]
    puts $handle "source \[file join \[file dirname \[info script\]\] .. zr.tcl\]\nzr::begin_cell zr_broken 1\nzr::rect 0 0 0.001 1"
    close $handle
    lassign [magic_run layout_broken [file join $copy layout build.tcl] [list ZR_CELL zr_broken]] failed output
    expect {$failed} "Magic exited 0 on a broken cell"
    expect {[string match "*ERROR building zr_broken*off the*grid*" $output]}
}

# a decap's gate fills whole sites down to the models' shortest bin
case layout/decap_length_limit {
    namespace eval :: { source layout/physical.tcl }
    expect_error "*2 sites leave a decap's gate 0.070 um long*" { zr::decap_l 2 }
    expect {[zr::decap_l 3] == 0.530} "3 sites: [zr::decap_l 3]"
    expect {[zr::decap_l 4] == 0.990} "4 sites: [zr::decap_l 4]"
}
