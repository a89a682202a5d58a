* the inverter's devices with no .subckt around them
XN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.18
XP Y A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
