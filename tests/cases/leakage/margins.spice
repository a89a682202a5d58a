* stand-ins for the leakage bench's margin: each input low draws a current from VPWR through its resistor, and one
* more resistor draws a constant current, so that every state's figure follows from Ohm's law at 1.8 V
* (1.8e14 ohm is 10 fA)

* ours 5 fA + A 10 fA, the peer 10 fA + A 30 fA: margins 25 and 5 fA, least in the last state
.subckt zr_inv_2 A VGND VNB VPB VPWR Y
ra VPWR A 1.8e14
rconstant VPB VNB 3.6e14
ry Y VGND 1e12
.ends
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
ra VPWR A 6e13
rconstant VPWR VGND 1.8e14
ry Y VGND 1e12
.ends

* ours 5 fA + A 20 fA + B 10 fA, the peer 10 fA + A 10 fA + B 5 fA: margins -10, -5, 0 and 5 fA, least in the first
* state
.subckt zr_nand2_1 A B VGND VNB VPB VPWR Y
ra VPWR A 9e13
rb VPWR B 1.8e14
rconstant VPWR VGND 3.6e14
ry Y VGND 1e12
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
ra VPWR A 1.8e14
rb VPWR B 3.6e14
rconstant VPB VNB 1.8e14
ry Y VGND 1e12
.ends

* ours 5 fA + A1 10 fA + A2 20 fA + B1 5 fA, the peer 30 fA + A1 20 fA + A2 5 fA + B1 10 fA: margins 25, 20, 40, 35,
* 15, 10, 30 and 25 fA, least in state 101
.subckt zr_aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
ra1 VPWR A1 1.8e14
ra2 VPWR A2 9e13
rb1 VPWR B1 3.6e14
rconstant VPB VNB 3.6e14
ry Y VGND 1e12
.ends
.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
ra1 VPWR A1 9e13
ra2 VPWR A2 3.6e14
rb1 VPWR B1 1.8e14
rconstant VPWR VGND 6e13
ry Y VGND 1e12
.ends
