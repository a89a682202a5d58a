# sky130_fd_sc_hd row template for the QA kit: each value with the kit file it was read from
source [file join [file dirname [info script]] .. tap_rule.tcl]

namespace eval hd {
    # library and kit
    variable library sky130_fd_sc_hd
    variable kit sky130A
    # MANUFACTURINGGRID of libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
    variable grid 0.005

    # site and row: SITE unithd of the same technology LEF
    variable site unithd
    variable site_width 0.46
    variable row_height 2.72
    # the double-height site of the same technology LEF, whose cells no single row holds
    variable other_sites {unithddbl}
    # the GDS layer of each cell's outline in libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds (a box from the
    # origin to the LEF SIZE in sky130_fd_sc_hd__inv_1), named boundary in the kit's KLayout layer file
    variable boundary_layer 236/0

    # routing tracks: PITCH, OFFSET and DIRECTION of li1, met1 and met2 in the technology LEF
    variable li1_pitch 0.46
    variable li1_offset 0.23
    variable met1_pitch 0.34
    variable met1_offset 0.17
    variable met2_pitch 0.46
    variable met2_offset 0.23
    # the router's layers, bottom first, as MIN_ROUTING_LAYER in $FLOW_HOME/platforms/sky130hd/config.mk sets them
    variable routing_tracks [list met1 [list horizontal $met1_pitch $met1_offset] met2 [list vertical $met2_pitch $met2_offset]]

    # Rails: the met1 PORT of VGND and VPWR in every MACRO of libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    # (RECT 0 -0.24 W 0.24 and 0 2.48 W 2.96). Wells: the pins VNB and VPB.
    variable rail_width 0.48
    variable rail_layer met1
    variable rails {VGND VPWR}
    variable wells {VNB VPB}

    # n-well {bottom top} of every logic cell in libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds (64/20 of
    # sky130_fd_sc_hd__inv_1: y from 1.305 to 2.910 um, 0.19 um past each side)
    variable nwell {1.305 2.91}

    # implants {bottom top} of the logic cells (93/44 nsdm, 94/20 psdm and 78/44 hvtp of sky130_fd_sc_hd__inv_1
    # and nand2_1), and the tap's swapped bands (sky130_fd_sc_hd__tapvpwrvgnd_1)
    variable nsdm {-0.19 1.015}
    variable psdm {1.355 2.91}
    variable hvtp {1.25 2.72}
    variable tap_psdm {0.19 0.975}
    variable tap_nsdm {1.395 2.53}

    # the tap cell of the OpenROAD platform (TAP_CELL_NAME in $FLOW_HOME/platforms/sky130hd/config.mk), and the
    # one- and two-site fills of the LEF
    variable tap_cell sky130_fd_sc_hd__tapvpwrvgnd_1
    variable fill_cells {sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2}

    # The tap rule from LU.2 and LU.3 of libs.tech/magic/sky130A.tech. The tap cell's contacts are centred in its
    # one site (x = 0.23 um in its GDS), so the pitch is derived as for our own row.
    variable tap_reach_um [qa::read_tap_rule [qa::tech_path $kit]]
    variable tap_pitch_sites [qa::tap_pitch $tap_reach_um $site_width]
}
