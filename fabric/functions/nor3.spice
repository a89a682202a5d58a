* nor3: Y = !(A | B | C)
.subckt nor3 A B C VGND VNB VPB VPWR Y
XNA Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XNB Y B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XNC Y C VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
XPA Y A p1 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XPB p1 B p2 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XPC p2 C VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
