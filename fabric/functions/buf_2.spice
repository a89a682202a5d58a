* buf_2: X = A, an inverter of one pair driving an inverter of two pairs in parallel
.subckt buf_2 A VGND VNB VPB VPWR X
XN0 mid A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XP0 mid A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XN1 X mid VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XN2 X mid VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XP1 X mid VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XP2 X mid VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
