* oai211: Y = !((A1 | A2) & B1 & C1), B1 at Y, then C1, then the parallel nfets at VGND, as in the kit's o211ai_1 up to the names of B1 and C1
.subckt oai211 A1 A2 B1 C1 VGND VNB VPB VPWR Y
XNB1 Y B1 n1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XNC1 n1 C1 n2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XNA1 n2 A1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XNA2 n2 A2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XPA1 p1 A1 VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XPA2 Y A2 p1 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XPB1 Y B1 VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XPC1 Y C1 VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
