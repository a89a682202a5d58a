# tap pitch: a DRC run on two taps at the template's pitch, and one site beyond it
source tech/zr_template.tcl
source tests/magic.tcl

proc tap_row_drc {pitch} {
    lassign [magic_run tap_row_$pitch tests/tap_row_drc.tcl [list ZR_PITCH $pitch]] failed output
    if {$failed} {
        error "Magic failed on the row at $pitch sites: [string range $output end-400 end]"
    }
    return [tap_row_counts $output]
}

# {latch-up markers, other markers} from the script's output; anything missing is an error
proc tap_row_counts {output} {
    if {![regexp -line {^STYLE drc\(full\)$} $output]} {
        error "Magic did not run its full rules"
    }
    foreach key {LATCHUP OTHERS} {
        set lines [regexp -all -inline -line "^$key\\y.*\$" $output]
        if {[llength $lines] != 1 || ![regexp "^$key (\\d+)\$" [lindex $lines 0] -> count($key)]} {
            error "no single $key count in Magic's output: $lines"
        }
    }
    return [list $count(LATCHUP) $count(OTHERS)]
}

case tap_row/counts_parsed {
    expect {[tap_row_counts "STYLE drc(full)\nLATCHUP 4\nOTHERS 0"] eq {4 0}}
}

case tap_row/counts_missing {
    expect_error "*no single LATCHUP count*" { tap_row_counts "STYLE drc(full)\nOTHERS 0" }
    expect_error "*no single LATCHUP count*" { tap_row_counts "STYLE drc(full)\nLATCHUP x\nOTHERS 0\nLATCHUP 2" }
    expect_error "*no single OTHERS count*" { tap_row_counts "STYLE drc(full)\nLATCHUP 0\nOTHERS 1.5" }
    expect_error "*full rules*" { tap_row_counts "STYLE drc(fast)\nLATCHUP 0\nOTHERS 0" }
}

case tap_row/pitch_passes {
    lassign [tap_row_drc $zr::tap_pitch_sites] latchup others
    expect {$latchup == 0} "$latchup latch-up markers at $zr::tap_pitch_sites sites"
    expect {$others == 0} "$others other markers"
}

case tap_row/one_site_more_fails {
    set pitch [expr {$zr::tap_pitch_sites + 1}]
    lassign [tap_row_drc $pitch] latchup others
    expect {$latchup > 0} "no latch-up marker at $pitch sites"
    expect {$others == 0} "$others other markers"
}
