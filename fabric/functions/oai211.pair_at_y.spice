* oai211: Y = !((A1 | A2) & B1 & C1), the parallel nfets at Y, then B1, then C1 at VGND
.subckt oai211 A1 A2 B1 C1 VGND VNB VPB VPWR Y
XNA1 Y A1 n1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XNA2 Y A2 n1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XNB1 n1 B1 n2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XNC1 n2 C1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XPA1 p1 A1 VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XPA2 Y A2 p1 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XPB1 Y B1 VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XPC1 Y C1 VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
