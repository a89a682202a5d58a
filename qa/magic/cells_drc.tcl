# Magic batch: one DRC pass of every cell of the GDS files in QA_GDS, each cell alone, for the kit's time beside it
if {[catch {
    foreach path $env(QA_GDS) {
        if {![file readable $path]} {
            error "the GDS file $path is not there"
        }
        gds read $path
    }
    drc style drc(full)
    # Magic falls back to another style, with no error, where it doesn't know the one asked for
    if {[drc list style] ne "drc(full)"} {
        error "Magic's DRC style is [drc list style], not drc(full)"
    }
    drc euclidean on
    set count 0
    set errors 0
    foreach cell [cellname list allcells] {
        if {$cell eq "(UNNAMED)"} {
            continue
        }
        load $cell
        select top cell
        drc check
        drc catchup
        foreach {why boxes} [drc listall why] {
            incr errors [llength $boxes]
        }
        incr count
    }
    puts "QA CELLS $count"
    puts "QA DRC $errors"
} message]} {
    puts "QA MAGIC ERROR $message"
    exit 1
}
puts "QA MAGIC DONE"
exit 0
