* nand3: Y = !(A & B & C)
.subckt nand3 A B C VGND VNB VPB VPWR Y
XNA Y A n1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XNB n1 B n2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XNC n2 C VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XPA Y A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XPC Y C VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
