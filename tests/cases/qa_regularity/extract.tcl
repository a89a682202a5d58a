# Magic batch: read the GDS files of QA_GDS and extract the devices of each cell of QA_CELLS into the run folder
if {[catch {
    # Magic reports an unreadable GDS file and goes on, so each is tried first
    foreach path $env(QA_GDS) {
        if {![file readable $path]} {
            error "the GDS file $path is not there"
        }
        gds read $path
    }
    puts "QA SCALE [cif scale out]"
    foreach cell $env(QA_CELLS) {
        if {$cell ni [cellname list allcells]} {
            error "the GDS files hold no cell $cell"
        }
        load $cell
        # li1 and the metals go, so that a source or drain node follows its own diffusion and no wire joins two
        select top cell
        erase locali,viali,metal1,via1,metal2,via2,metal3,via3,metal4,via4,metal5
        select clear
        extract no all
        extract path [pwd]
        extract all
        puts "QA EXTRACTED $cell"
    }
} message]} {
    puts "QA MAGIC ERROR $message"
    exit 1
}
puts "QA MAGIC DONE"
exit 0
