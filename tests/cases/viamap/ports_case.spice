* inverter whose output is named Y and y, which SPICE reads as one net
.subckt zr_test_case A VGND VNB VPB VPWR Y y
XN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.18
XP y A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
