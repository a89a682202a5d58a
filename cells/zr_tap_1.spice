* zr_tap_1: N tap to VPWR, P tap to VGND; the taps are wires, so the cell holds no device
.subckt zr_tap_1 VGND VPWR
.ends
