# Magic batch: DRC or extraction of the array QA_TOP in the run folder, whose cells lie as .mag in QA_CELLS
if {[catch {
    addpath $env(QA_CELLS)
    load $env(QA_TOP)
    select top cell
    expand

    if {$env(QA_DRC)} {
        drc style drc(full)
        # Magic falls back to another style, with no error, where it doesn't know the one asked for
        if {[drc list style] ne "drc(full)"} {
            error "Magic's DRC style is [drc list style], not drc(full)"
        }
        drc euclidean on
        drc check
        drc catchup
        set handle [open drc.txt w]
        set count 0
        foreach {why boxes} [drc listall why] {
            foreach box $boxes {
                puts $handle "[join $box] | $why"
                incr count
            }
        }
        close $handle
        puts "QA DRC $count"
    }

    if {$env(QA_EXTRACT)} {
        extract no all
        extract path [pwd]
        extract all
        puts "QA EXTRACTED"
    }
} message]} {
    puts "QA MAGIC ERROR $message"
    exit 1
}
puts "QA MAGIC DONE"
exit 0
