* an inverter and a buffer in one netlist
.subckt zr_test_inv A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.18
XP Y A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
.subckt zr_test_buf A VGND VNB VPB VPWR X
XN1 B A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.18
XP1 B A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XN2 X B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.18
XP2 X B VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
