# Magic batch: read the library's GDS files and write each cell as .mag into the run folder
if {[catch {
    # Magic reports an unreadable GDS file and goes on, so each is tried first
    foreach path $env(QA_GDS) {
        if {![file readable $path]} {
            error "the GDS file $path is not there"
        }
        gds read $path
    }
    puts "QA SCALE [cif scale out]"
    set cells {}
    foreach cell [cellname list allcells] {
        if {$cell ne "(UNNAMED)"} {
            lappend cells $cell
            puts "QA CELL $cell"
        }
    }
    # Magic takes at most 200 words a command
    foreach cell $cells {
        writeall force $cell
    }
} message]} {
    puts "QA MAGIC ERROR $message"
    exit 1
}
puts "QA MAGIC DONE"
exit 0
