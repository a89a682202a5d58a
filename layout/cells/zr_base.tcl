# zr_base: the base block with no configuration contacts
source [file join [file dirname [info script]] .. base.tcl]

zr::base_cell zr_base ""
zr::end_cell
