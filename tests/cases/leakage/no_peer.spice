* a stand-in for zr_inv_2 without its peer's netlist
.subckt zr_inv_2 A VGND VNB VPB VPWR Y
ra VPWR A 1.8e14
ry Y VGND 1e12
.ends
