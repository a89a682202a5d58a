# zr_tielo_1: LO tied to VGND through an nfet whose gate a pfet diode holds at VPWR
source [file join [file dirname [info script]] .. tie.tcl]

zr::tie_cell zr_tielo_1 LO
zr::end_cell
