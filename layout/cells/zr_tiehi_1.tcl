# zr_tiehi_1: HI tied to VPWR through a pfet whose gate an nfet diode holds at VGND
source [file join [file dirname [info script]] .. tie.tcl]

zr::tie_cell zr_tiehi_1 HI
zr::end_cell
