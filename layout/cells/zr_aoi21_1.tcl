# zr_aoi21_1: the base block configured as aoi21_1
source [file join [file dirname [info script]] .. base.tcl]

zr::base_cell zr_aoi21_1 zr_aoi21_1
zr::end_cell
