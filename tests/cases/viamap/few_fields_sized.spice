* inverter whose nfet line lacks its bulk but keeps its size
.subckt zr_test_few A VGND VNB VPB VPWR Y
XN Y A VGND sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.18
XP Y A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
