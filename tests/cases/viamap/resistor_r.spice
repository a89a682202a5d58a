* inverter with a poly resistor to its output, on an R line
.subckt zr_test_resistor A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.18
XP Y A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
R1 Y VGND sky130_fd_pr__res_generic_po w=0.33 l=1
.ends
