* ideal_inv: a stand-in inverter whose figures have a closed form. Y is pulled to VPWR through 10 kohm while A is
* below half of VPWR, and to VGND through 5 kohm above it; 1 fF sits on Y inside the cell and 2 fF on A. The
* supplies carry 1 pA between them while A is high and 2 pA while it is low.
.subckt ideal_inv A VGND VNB VPB VPWR Y
bup VPWR Y i = (0.5 - 0.5 * tanh((v(A) - 0.5 * v(VPWR)) / 0.002)) * (v(VPWR) - v(Y)) / 10k
bdown Y VGND i = (0.5 + 0.5 * tanh((v(A) - 0.5 * v(VPWR)) / 0.002)) * (v(Y) - v(VGND)) / 5k
cself Y VGND 1f
cin A VGND 2f
bleak VPWR VGND i = 1p + 1p * (0.5 - 0.5 * tanh((v(A) - 0.5 * v(VPWR)) / 0.002))
.ends
