* zr_aoi21_1: Y = !((A1 & A2) | B1); the base's fourth pair is a dummy with its gate on VGND
.subckt zr_aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
XNA1 Y A1 inner VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XNA2 inner A2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XNB1 Y B1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XPA1 pull A1 VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XPA2 pull A2 VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XPB1 Y B1 pull VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XNU0 VGND VGND VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XPU0 VPWR VGND VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
