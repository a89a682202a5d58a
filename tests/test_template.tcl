# row template
source tech/zr_template.tcl

proc template_scratch {name} {
    set folder [file join build tests template]
    file mkdir $folder
    return [file join $folder $name]
}

# a copy of the kit's tech file with some edits, each a regsub pattern and its replacement
proc edited_tech {name args} {
    set handle [open [qa::tech_path sky130A]]
    set text [read $handle]
    close $handle
    foreach {pattern replacement} $args {
        if {![regsub -all -line $pattern $text $replacement text]} {
            error "the edit $pattern found nothing in the tech file"
        }
    }
    set path [template_scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

case template/grid {
    foreach name {edge_li edge_mcon nwell_beyond_side implant_beyond site_width row_height li1_pitch li1_offset met1_pitch met1_offset met2_pitch met2_offset rail_width
                  ndiff_bottom pdiff_top base_w nfet_l pfet_l tie_w tie_l licon_size mcon_size} {
        expect {[zr::on_grid [set zr::$name]]} "$name = [set zr::$name]"
    }
    foreach name {nwell nsdm psdm tap_nsdm tap_psdm hvtp} {
        foreach value [set zr::$name] {
            expect {[zr::on_grid $value]} "$name edge $value"
        }
    }
}

case template/on_grid_limit {
    expect {[zr::on_grid 0.46]}
    expect {![zr::on_grid 0.461]}
    expect {![zr::on_grid 0.004]}
}

case template/seven_tracks {
    expect {$zr::tracks == 7}
    expect {[zr::nm $zr::row_height] == $zr::tracks * [zr::nm $zr::met1_pitch]}
    expect {[zr::nm $zr::met1_offset] * 2 == [zr::nm $zr::met1_pitch]}
    expect {[zr::nm $zr::li1_pitch] == [zr::nm $zr::site_width]}
    expect {[zr::nm $zr::met2_offset] * 2 == [zr::nm $zr::site_width]}
}

case template/tap_rule_from_kit {
    expect {[qa::read_tap_rule [qa::tech_path sky130A]] == 15.0}
    expect {$zr::tap_pitch_sites == 65}
}

# reach / (site / 2) rounded down: 15.0 um covers 65.2 half-sites, and 0.23 um is the least that covers one
case template/tap_pitch_limits {
    expect {[qa::tap_pitch 15.0 0.46] == 65}
    expect {[qa::tap_pitch 14.95 0.46] == 65}
    expect {[qa::tap_pitch 14.945 0.46] == 64}
    expect {[qa::tap_pitch 15.18 0.46] == 66}
    expect {[qa::tap_pitch 15.175 0.46] == 65}
    expect_error "*a reach of 0.225 um covers no site of 0.46 um*" { qa::tap_pitch 0.225 0.46 }
    expect {[qa::tap_pitch 0.23 0.46] == 1}
    expect_error "*positive*" { qa::tap_pitch 15.0 0 }
}

case template/tech_missing_lu2 {
    set path [edited_tech no_lu2.tech {^.*\(LU\.2\)".*$} {}]
    expect_error "*no_lu2.tech*has no LU.2 rule*" { qa::read_tap_rule $path }
}

case template/tech_missing_lu3 {
    set path [edited_tech no_lu3.tech {^.*\(LU\.3\)".*$} {}]
    expect_error "*no_lu3.tech*has no LU.3 rule*" { qa::read_tap_rule $path }
}

case template/tech_garbled_step {
    set path [edited_tech garbled_step.tech {^ grow 635$} { grow 6x5}]
    expect_error "*garbled_step.tech*grow step '6x5'*" { qa::read_tap_rule $path }
}

case template/tech_garbled_text {
    set path [edited_tech garbled_text.tech {must be < 15\.0um \(LU\.3\)} {must be short (LU.3)}]
    expect_error "*garbled_text.tech*LU.3 rule's text gives no distance*" { qa::read_tap_rule $path }
}

# a text that disagrees with its reach layer by one step of 0.1 um
case template/tech_text_disagrees {
    set path [edited_tech disagree.tech {must be < 15\.0um \(LU\.2\)} {must be < 15.1um (LU.2)}]
    expect_error "*disagree.tech*LU.2 says 15.1 um*grows 14.915 um*" { qa::read_tap_rule $path }
}

# a reach layer one step of 0.1 um longer than its text
case template/tech_reach_disagrees {
    set path [edited_tech reach_disagrees.tech {^ grow 945$} { grow 1045}]
    expect_error "*reach_disagrees.tech*LU.3 says 15.0 um, but its reach layer grows 15.015 um*" { qa::read_tap_rule $path }
}

# Each rule agrees with its own text, but one reaches 1 nm farther than the other, in both orders. Both 1 nm
# farther is one rule again.
case template/tech_reach_unequal {
    set path [edited_tech lu3_farther.tech {^ grow 945$} { grow 946} {must be < 15\.0um \(LU\.3\)} {must be < 15.001um (LU.3)}]
    expect_error "*lu3_farther.tech: LU.2 reaches 15000 nm and LU.3 15001 nm; the template needs one tap rule" { qa::read_tap_rule $path }

    set path [edited_tech lu2_farther.tech {^ grow 635$} { grow 636} {must be < 15\.0um \(LU\.2\)} {must be < 15.001um (LU.2)}]
    expect_error "*lu2_farther.tech: LU.2 reaches 15001 nm and LU.3 15000 nm; the template needs one tap rule" { qa::read_tap_rule $path }

    set path [edited_tech both_farther.tech {^ grow 945$} { grow 946} {must be < 15\.0um \(LU\.3\)} {must be < 15.001um (LU.3)} \
                  {^ grow 635$} { grow 636} {must be < 15\.0um \(LU\.2\)} {must be < 15.001um (LU.2)}]
    expect {[qa::read_tap_rule $path] == 15.001}
}

case template/tech_not_there {
    expect_error "*nowhere.tech is not there*" { qa::read_tap_rule [template_scratch nowhere.tech] }
}

case template/kit_nokit {
    set before [list $zr::kit $zr::tap_pitch_sites]
    expect_error "*nokit/libs.tech/magic/nokit.tech is not there*" { zr::read_kit nokit }
    expect {[list $zr::kit $zr::tap_pitch_sites] eq $before}
}

# signoff's re-simulation must use the template's gmin
proc toml_gmin {text} {
    set found [regexp -all -inline -line {^options\s*=\s*"[^"]*"} $text]
    if {[llength $found] != 1} {
        error "no single options line in \[spice\]"
    }
    if {![regexp {\ygmin=([^\s"]+)} [lindex $found 0] -> gmin] || ![string is double -strict $gmin]} {
        error "no gmin in [lindex $found 0]"
    }
    return $gmin
}

case template/gmin_shared_with_signoff {
    set handle [open signoff/zr.toml]
    set text [read $handle]
    close $handle
    expect {[toml_gmin $text] == $zr::gmin} "signoff/zr.toml has [toml_gmin $text], the template $zr::gmin"
}

case template/gmin_reader_limits {
    expect {[toml_gmin {options = "gmin=1e-15"}] == 1e-15}
    expect {[toml_gmin {options = "reltol=1e-4 gmin=2e-15"}] != 1e-15}
    expect {[toml_gmin {options = "reltol=1e-4 gmin=1e-18"}] == 1e-18}
    expect {[toml_gmin {options = "gmin=1e-18 reltol=1e-4"}] == 1e-18}
    expect_error "*no gmin*" { toml_gmin {options = "reltol=1e-4"} }
    expect_error "*no gmin*" { toml_gmin {options = "gmin=1e-1x5"} }
    expect_error "*no single options*" { toml_gmin "options = \"gmin=1e-15\"\noptions = \"gmin=1e-12\"" }
}

# an mcon onto a rail keeps the mcon spacing to the facing row's, and its branch gives 0.03 and 0.06 um of met1
case template/rail_mcon {
    lassign [zr::rail_mcon VGND 0.23] mcon branch
    expect {[zr::nm [expr {2 * [lindex $mcon 1]}]] >= 190} "facing mcons [expr {2 * [lindex $mcon 1]}] um apart"
    expect {[zr::nm [expr {[lindex $branch 3] - [lindex $mcon 3]}]] == 30}
    expect {[zr::nm [expr {[lindex $mcon 0] - [lindex $branch 0]}]] == 60}
    lassign [zr::rail_mcon VPWR 0.23] top top_branch
    expect {[zr::nm [expr {$zr::row_height - [lindex $top 3]}]] == [zr::nm [lindex $mcon 1]]}
    expect {[zr::nm [expr {[lindex $top 1] - [lindex $top_branch 1]}]] == 30}
    expect_error "*VPB is no rail*" { zr::rail_mcon VPB 0.23 }
}

# contacts (pitch - L) / 2 from the gate: 0.69 - 0.17 leaves 0.26 um, and 5 nm more L leaves 0.2575 um
case template/contact_offset_limits {
    expect {[zr::contact_offset 0.69 0.17] eq "0.260"} [zr::contact_offset 0.69 0.17]
    expect {[zr::contact_offset 0.69 0.16] eq "0.265"} [zr::contact_offset 0.69 0.16]
    expect_error "*L = 0.175 um puts the contacts off the 0.005 um grid*" { zr::contact_offset 0.69 0.175 }
    expect_error "*L = 0.165 um puts the contacts off*" { zr::contact_offset 0.69 0.165 }
    expect_error "*L = 0.690 um does not fit a contacted pitch of 0.690 um*" { zr::contact_offset 0.69 0.69 }
    expect_error "*L = 0.700 um does not fit*" { zr::contact_offset 0.69 0.70 }
    expect {[zr::contact_offset 0.69 0.68] eq "0.005"} [zr::contact_offset 0.69 0.68]
    expect_error "*L = 0.000 um does not fit*" { zr::contact_offset 0.69 0 }
}
