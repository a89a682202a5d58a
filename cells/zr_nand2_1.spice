* zr_nand2_1: Y = !(A & B); the base's other two pairs are dummies with their gates on VGND
.subckt zr_nand2_1 A B VGND VNB VPB VPWR Y
XNA Y A inner VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XNB inner B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XPA Y A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XNU0 VGND VGND VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XPU0 VPWR VGND VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XNU1 VGND VGND VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XPU1 VPWR VGND VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
