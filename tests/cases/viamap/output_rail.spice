* inverter whose output vgnd is the ground rail VGND, since SPICE names are case-insensitive
.subckt zr_test_rail A VGND VNB VPB VPWR vgnd
XN vgnd A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.18
XP vgnd A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
