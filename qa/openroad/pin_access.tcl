# QA kit: OpenROAD's pin access on the kit's placed cells; prints each signal pin's preferred access point
foreach lef $env(QA_LEFS) {
    read_lef $lef
}
read_def $env(QA_DEF)

# the technology's own tracks on the routing layers that the template leaves out, which OpenROAD needs on every one
set block [ord::get_db_block]
foreach layer [[[ord::get_db] getTech] getLayers] {
    if {[$layer getType] eq "ROUTING" && [$block findTrackGrid $layer] eq "NULL"} {
        make_tracks [$layer getName]
    }
}
set_thread_count $env(QA_THREADS)
set_routing_layers -signal $env(QA_LAYERS)
pin_access -min_access_points 1

# One line a signal pin of an instance: AP inst pin layer x y in DEF units from the die's origin, or NONE inst pin.
# An access point is kept relative to its instance's lower left corner, in the placed orientation.
foreach inst [$block getInsts] {
    lassign [$inst getLocation] x y
    foreach iterm [$inst getITerms] {
        if {[$iterm getSigType] in {POWER GROUND}} {
            continue
        }
        set points [$iterm getPrefAccessPoints]
        if {![llength $points]} {
            puts "QA NONE [$inst getName] [[$iterm getMTerm] getName]"
        }
        foreach point $points {
            lassign [$point getPoint] px py
            puts "QA AP [$inst getName] [[$iterm getMTerm] getName] [[$point getLayer] getName] [expr {$x + $px}] [expr {$y + $py}]"
        }
    }
}
puts "QA OPENROAD DONE"
