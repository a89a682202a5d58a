# zr_inv_2: the base block configured as inv_2
source [file join [file dirname [info script]] .. base.tcl]

zr::base_cell zr_inv_2 zr_inv_2
zr::end_cell
