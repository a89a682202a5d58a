* oai21: Y = !((A1 | A2) & B1), B1 at Y and the parallel nfets at VGND, as the kit's o21ai_1
.subckt oai21 A1 A2 B1 VGND VNB VPB VPWR Y
XNB1 Y B1 n1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XNA1 n1 A1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XNA2 n1 A2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XPA1 p1 A1 VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XPA2 Y A2 p1 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XPB1 Y B1 VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
