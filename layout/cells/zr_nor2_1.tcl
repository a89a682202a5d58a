# zr_nor2_1: the base block configured as nor2_1
source [file join [file dirname [info script]] .. base.tcl]

zr::base_cell zr_nor2_1 zr_nor2_1
zr::end_cell
