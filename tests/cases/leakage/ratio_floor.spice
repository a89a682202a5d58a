* stand-ins for the ratio's floor of 1 fA: the peer draws 0.99 fA in state 0 and 1.01 fA in state 1

* ours 5 fA in both states
.subckt zr_inv_2 A VGND VNB VPB VPWR Y
rconstant VPWR VGND 3.6e14
ry Y VGND 1e12
.ends

* the peer 0.99 fA through A while A is low, and 1.01 fA from VPWR to VGND while A is high
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
ra VPWR A 1.81818e15
ghigh VPWR VGND A VGND 5.61111e-16
ry Y VGND 1e12
.ends
