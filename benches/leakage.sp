* leakage: supply current of the cells with no logic, every port at its rail
* zr_base floats every node but its rails, which leaves ngspice no operating point. Every node is tied to
* ground through rshunt = 1e19 ohm, which draws at most 1.8 V / 1e19 ohm = 0.00018 fA a node, and the figures
* include the shunts' current on the nodes near VDD (the tap's figure is its VPWR node's shunt alone).
* abstol is lowered below the figures read.

* each cell on its own supplies, so that its current is read alone
vpwr_base pwr_base 0 {vdd}
vpb_base pb_base 0 {vdd}
vgnd_base gnd_base 0 0
vnb_base nb_base 0 0
xbase gnd_base nb_base pb_base pwr_base zr_base

vpwr_tap pwr_tap 0 {vdd}
vgnd_tap gnd_tap 0 0
xtap gnd_tap pwr_tap zr_tap_1

.control
option rshunt=1e19 abstol=1e-20
op
let zr_base_fa = abs(i(vpwr_base) + i(vpb_base)) * 1e15
let zr_tap_1_fa = abs(i(vpwr_tap)) * 1e15
echo "zr_base_fa = $&zr_base_fa"
echo "zr_tap_1_fa = $&zr_tap_1_fa"
.endc
.end
