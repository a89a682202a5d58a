* zr_inv_2: Y = !A, two pairs in parallel; the base's other two pairs are dummies with their gates on VGND
.subckt zr_inv_2 A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XN1 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XP0 Y A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XNU0 VGND VGND VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XPU0 VPWR VGND VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XNU1 VGND VGND VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XPU1 VPWR VGND VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
