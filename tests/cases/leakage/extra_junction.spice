* finding 6: zr_inv_2 stands for an inverter with one more off nfet whose drain shares Y, and its peer for the same
* inverter without it, so that each state's figure of ours less the peer's is the extra device's share. Sizes are
* those of the extracted zr_inv_2's devices on Y.
.subckt zr_inv_2 A VGND VNB VPB VPWR Y
Xn Y A VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.0936 pd=0.88 as=0.1458 ps=1.53 w=0.36 l=0.17
Xp Y A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt ad=0.0972 pd=0.9 as=0.1494 ps=1.55 w=0.36 l=0.15
Xextra Y VGND VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.0936 pd=0.88 as=0.1458 ps=1.53 w=0.36 l=0.17
.ends
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
Xn Y A VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.0936 pd=0.88 as=0.1458 ps=1.53 w=0.36 l=0.17
Xp Y A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt ad=0.0972 pd=0.9 as=0.1494 ps=1.55 w=0.36 l=0.15
.ends
