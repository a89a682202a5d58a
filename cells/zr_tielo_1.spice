* zr_tielo_1: LO pulled down by an nfet whose gate a pfet diode holds at VPWR
.subckt zr_tielo_1 LO VGND VNB VPB VPWR
Xdiode hold hold VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xpulldown LO hold VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
