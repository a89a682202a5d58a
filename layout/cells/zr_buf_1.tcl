# zr_buf_1: the base block configured as buf_1
source [file join [file dirname [info script]] .. base.tcl]

zr::base_cell zr_buf_1 zr_buf_1
zr::end_cell
