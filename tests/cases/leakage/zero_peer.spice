* stand-ins whose peer draws nothing: the inverter's peer in state 1, and the tie's peer in its only state

* ours 4 fA + A 10 fA, the peer A 20 fA alone
.subckt zr_inv_2 A VGND VNB VPB VPWR Y
ra VPWR A 1.8e14
rconstant VPWR VGND 4.5e14
ry Y VGND 1e12
.ends
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
ra VPWR A 9e13
ry Y VGND 1e12
.ends

* ours 10 fA, the peer nothing
.subckt zr_tiehi_1 HI VGND VNB VPB VPWR
rconstant VPWR VGND 1.8e14
rhi HI VGND 1e12
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
