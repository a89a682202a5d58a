# zuiver-rows row template: every number of the row, for tclsh, Magic, OpenROAD, netgen and the QA kit
source [file join [file dirname [info script]] .. qa tap_rule.tcl]

namespace eval zr {
    # library and kit
    variable library zr
    variable kit sky130A
    variable grid 0.005

    # site and row
    variable site zr_site
    variable site_width 0.46
    variable row_height 2.38
    variable tracks 7
    # the GDS layer of each cell's outline, prBoundary.boundary in the kit's KLayout layer file
    variable boundary_layer 235/4

    # routing tracks: li1 and met2 vertical, met1 horizontal
    variable li1_pitch 0.46
    variable li1_offset 0.23
    variable met1_pitch 0.34
    variable met1_offset 0.17
    variable met2_pitch 0.46
    variable met2_offset 0.23
    # the router's layers, bottom first, for the QA kit's pin access: {direction pitch offset}
    variable routing_tracks [list met1 [list horizontal $met1_pitch $met1_offset] met2 [list vertical $met2_pitch $met2_offset]]

    # rails, centred on y = 0 (VGND) and y = row_height (VPWR). li1 keeps edge_li and an mcon edge_mcon from
    # the row's edge, so that facing rows keep the li1 and mcon spacings, and the rail grows a branch over each
    # mcon onto it (zr::rail_mcon).
    variable rail_width 0.48
    variable edge_li 0.085
    variable edge_mcon 0.095

    # supply nets: the rails {bottom top}, their layer, and the wells {p-well n-well}
    variable rail_layer met1
    variable rails {VGND VPWR}
    variable wells {VNB VPB}

    # the cells that the QA kit places between others
    variable tap_cell zr_tap_1
    variable fill_cells {zr_fill_1 zr_fill_2}

    # pin points (0.23 + 0.46 i, 0.17 + 0.34 j); j = 0 and 6 lie under the rails
    variable pin_rows {1 2 3 4 5}

    # Wells and implants: {bottom top} in every cell, so abutment leaves no gap or notch. nsdm and psdm reach
    # implant_beyond past the VGND and VPWR edges, so that every cell puts one implant in the 0.38 um band
    # over a shared rail. A tap swaps nsdm and psdm inside those bands (tap_nsdm, tap_psdm), and the bands
    # keep its swapped implants 0.38 um from the facing row's.
    variable nwell {1.19 2.38}
    variable nwell_beyond_side 0.19
    variable implant_beyond 0.19
    variable nsdm {-0.19 1.0}
    variable psdm {1.38 2.57}
    variable tap_psdm {0.19 1.0}
    variable tap_nsdm {1.38 2.19}
    variable hvtp {1.19 2.38}

    # device rows: N diffusion grows up from its bottom edge, P diffusion down from its top edge, so that
    # the li1 of a contact keeps 0.17 um from the li1 under the rails
    variable ndiff_bottom 0.275
    variable pdiff_top 2.105

    # base devices: one drawn width, one length per device type (doc/studies/length.md)
    variable base_w 0.36
    variable base_pitch 0.69
    variable nfet_l 0.17
    variable pfet_l 0.15

    # tie cells: their own W and L on the regular models
    variable tie_w 0.42
    variable tie_l 0.15

    # Decaps: their own W on the regular models, and an L that fills the cell between contacts 0.135 um from
    # its sides. The gate contacts sit between the N and P diffusions, so ndiff ends at least 0.795 um below pdiff
    # (licon.14, licon.9 with psdm.5a, poly.8 and poly spacing); psdm's edge sets pdiff's bottom and poly.8
    # beside the facing row's poly sets the outer ends.
    variable decap_side 0.135
    variable decap_ndiff {0.235 0.705}
    variable decap_pdiff {1.505 2.145}

    # antenna diode: N diffusion in the p-well, {x1 y1 x2 y2} in its two sites, held 0.34 um below the nwell
    variable diode_sites 2
    variable diode_ndiff {0.135 0.135 0.785 0.85}

    # gencells and the models that Magic extracts them as
    variable nfet_gencell sky130_fd_pr__nfet_01v8
    variable pfet_gencell sky130_fd_pr__pfet_01v8_hvt
    variable nfet_gate_type scnfet
    variable pfet_gate_type scpfethvt
    variable special_below_w 0.42
    variable models {
        nfet {special sky130_fd_pr__special_nfet_01v8 regular sky130_fd_pr__nfet_01v8}
        pfet {special sky130_fd_pr__special_pfet_01v8_hvt regular sky130_fd_pr__pfet_01v8_hvt}
    }

    # Gencell overrides: the contacted pitch is L plus twice gate_to_diffcont (min_effl and min_allc at or
    # below every L, so that the gencell neither lengthens the pitch nor alternates gate contacts), no gate
    # contacts, no source or drain vias, and no nwell of its own around a pfet (the row draws one).
    variable gencell_overrides {
        wmin 0.36 gate_to_diffcont 0.14 min_effl 0.15 min_allc 0.15
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0 guard 0 dev_sub_type {}
    }

    # where the gencell puts a source or drain contact and its li1: contact centre from the gate edge, li1
    # beyond the diffusion's ends, diffusion beyond the contact's outer edge, and the least diffusion beyond
    # an outer gate edge (its ruleset's diff_extension)
    variable gencell_gate_to_contact 0.14
    variable gencell_li_beyond_diff 0.02
    variable gencell_diff_beyond_contact 0.06
    variable gencell_diff_extension 0.29

    # contacts
    variable licon_size 0.17
    variable mcon_size 0.17
    # npc around a poly licon, as Magic generates it
    variable npc_licon_enclosure 0.1

    # the small gmin shared by the characteriser, the benches and signoff
    variable gmin 1e-18

    # the corners, named as the kit's Liberty files
    variable corners {
        tt_025C_1v80 {process tt vdd 1.80 temp 25}
        ss_100C_1v60 {process ss vdd 1.60 temp 100}
        ff_n40C_1v95 {process ff vdd 1.95 temp -40}
    }

    # set by zr::read_kit from the kit's Magic tech file
    variable tech_file ""
    variable tap_reach_um ""
    variable tap_pitch_sites ""
}

proc zr::nm {microns} {
    return [expr {round($microns * 1000.0)}]
}

proc zr::on_grid {microns} {
    variable grid
    return [expr {[zr::nm $microns] % [zr::nm $grid] == 0}]
}

# A gate's contacts sit (pitch - L) / 2 from its edges, which must be a positive distance on the grid.
proc zr::contact_offset {pitch l} {
    variable grid
    set room [expr {[zr::nm $pitch] - [zr::nm $l]}]
    if {$room <= 0 || [zr::nm $l] <= 0} {
        error "L = [format %.3f $l] um does not fit a contacted pitch of [format %.3f $pitch] um"
    }
    if {$room % (2 * [zr::nm $grid])} {
        error "L = [format %.3f $l] um puts the contacts off the $grid um grid at a contacted pitch of [format %.3f $pitch] um"
    }
    return [format %.3f [expr {$room / 2000.0}]]
}

# An mcon at x onto a rail and the rail's branch over it: {mcon branch}, each {x1 y1 x2 y2}. The branch gives
# the mcon 0.03 um of met1 at its inner edge and 0.06 um at its sides.
proc zr::rail_mcon {net x} {
    variable mcon_size
    variable edge_mcon
    variable row_height
    set half [expr {$mcon_size / 2.0}]
    set side [expr {$half + 0.06}]
    if {$net eq "VGND"} {
        set bottom $edge_mcon
        set branch [list [expr {$x - $side}] 0.0 [expr {$x + $side}] [expr {$edge_mcon + $mcon_size + 0.03}]]
    } elseif {$net eq "VPWR"} {
        set bottom [expr {$row_height - $edge_mcon - $mcon_size}]
        set branch [list [expr {$x - $side}] [expr {$bottom - 0.03}] [expr {$x + $side}] $row_height]
    } else {
        error "$net is no rail"
    }
    return [list [list [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$bottom + $mcon_size}]] $branch]
}

proc zr::read_kit {{kit ""} {path ""}} {
    variable tech_file
    variable tap_reach_um
    variable tap_pitch_sites
    variable site_width
    if {$kit eq ""} {
        set kit $zr::kit
    }
    if {$path eq ""} {
        set path [qa::tech_path $kit]
    }
    set reach [qa::read_tap_rule $path]
    set zr::kit $kit
    set tech_file $path
    set tap_reach_um $reach
    set tap_pitch_sites [qa::tap_pitch $reach $site_width]
    return $tap_pitch_sites
}

zr::read_kit
