* aoi22: Y = !((A1 & A2) | (B1 & B2))
.subckt aoi22 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XNA1 Y A1 n1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XNA2 n1 A2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XNB1 Y B1 n2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XNB2 n2 B2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XPA1 p1 A1 VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XPA2 p1 A2 VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XPB1 Y B1 p1 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XPB2 Y B2 p1 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
