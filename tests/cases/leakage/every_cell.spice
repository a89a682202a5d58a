* stand-ins for every cell of the committed deck: 10 fA from VPWR to VGND in each (1 fA in the tap), outputs held
* at VGND
.subckt zr_base VGND VNB VPB VPWR
rconstant VPWR VGND 1.8e14
.ends
.subckt zr_tap_1 VGND VPWR
rconstant VPWR VGND 1.8e15
.ends
.subckt zr_inv_2 A VGND VNB VPB VPWR Y
rconstant VPWR VGND 1.8e14
ry Y VGND 1e12
.ends
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
rconstant VPWR VGND 1.8e14
ry Y VGND 1e12
.ends
.subckt zr_buf_1 A VGND VNB VPB VPWR X
rconstant VPWR VGND 1.8e14
rx X VGND 1e12
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
rconstant VPWR VGND 1.8e14
rx X VGND 1e12
.ends
.subckt zr_nand2_1 A B VGND VNB VPB VPWR Y
rconstant VPWR VGND 1.8e14
ry Y VGND 1e12
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
rconstant VPWR VGND 1.8e14
ry Y VGND 1e12
.ends
.subckt zr_nor2_1 A B VGND VNB VPB VPWR Y
rconstant VPWR VGND 1.8e14
ry Y VGND 1e12
.ends
.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
rconstant VPWR VGND 1.8e14
ry Y VGND 1e12
.ends
.subckt zr_aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
rconstant VPWR VGND 1.8e14
ry Y VGND 1e12
.ends
.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
rconstant VPWR VGND 1.8e14
ry Y VGND 1e12
.ends
.subckt zr_tiehi_1 HI VGND VNB VPB VPWR
rconstant VPWR VGND 1.8e14
rhi HI VGND 1e12
.ends
.subckt zr_tielo_1 LO VGND VNB VPB VPWR
rconstant VPWR VGND 1.8e14
rlo LO VGND 1e12
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
rconstant VPWR VGND 1.8e14
rhi HI VGND 1e12
rlo LO VGND 1e12
.ends
