* zr_tiehi_1: HI pulled up by a pfet whose gate an nfet diode holds at VGND
.subckt zr_tiehi_1 HI VGND VNB VPB VPWR
Xdiode hold hold VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpullup HI hold VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
