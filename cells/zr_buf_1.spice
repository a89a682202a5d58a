* zr_buf_1: X = A, two inverters in series; the base's other two pairs are dummies with their gates on VGND
.subckt zr_buf_1 A VGND VNB VPB VPWR X
XN0 mid A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XP0 mid A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XN1 X mid VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XP1 X mid VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XNU0 VGND VGND VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XPU0 VPWR VGND VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XNU1 VGND VGND VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XPU1 VPWR VGND VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
