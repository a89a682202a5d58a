# Magic batch: the least spacing between each two of the types in QA_TYPES, in internal units
if {[catch {
    drc style drc(full)
    # Magic falls back to another style, with no error, where it doesn't know the one asked for
    if {[drc list style] ne "drc(full)"} {
        error "Magic's DRC style is [drc list style], not drc(full)"
    }
    foreach first $env(QA_TYPES) {
        foreach second $env(QA_TYPES) {
            puts "QA SPACING $first $second [tech drc spacing $first $second]"
        }
    }
} message]} {
    puts "QA MAGIC ERROR $message"
    exit 1
}
puts "QA MAGIC DONE"
exit 0
