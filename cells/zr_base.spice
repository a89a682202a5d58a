* zr_base: the uncommitted base block, a lone pair beside a strip of three pairs; every node but the rails floats
.subckt zr_base VGND VNB VPB VPWR
XN1 n1 g1 n2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XP1 p1 g1 p2 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XN2 n3 g2 n4 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XP2 p3 g2 p4 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XN3 n4 g3 n5 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XP3 p4 g3 p5 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XN4 n5 g4 n6 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XP4 p5 g4 p6 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
