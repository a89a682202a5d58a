* aoi211: Y = !((A1 & A2) | B1 | C1), B1 at VPWR, then the parallel pfets, then C1 at Y
.subckt aoi211 A1 A2 B1 C1 VGND VNB VPB VPWR Y
XNA1 Y A1 n1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XNA2 n1 A2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XNB1 Y B1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XNC1 Y C1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XPB1 p1 B1 VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XPA1 p2 A1 p1 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XPA2 p2 A2 p1 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XPC1 Y C1 p2 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
