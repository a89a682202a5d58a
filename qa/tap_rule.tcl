# The tap rule of a kit as Magic's LU.2 and LU.3 rules measure it, shared by the row templates

namespace eval qa {}

proc qa::nm {microns} {
    return [expr {round($microns * 1000.0)}]
}

proc qa::tech_path {kit} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the Magic tech file of $kit can't be found"
    }
    return [file join $env(PDK_ROOT) $kit libs.tech magic $kit.tech]
}

# The latch-up reach as Magic measures it: the rule's grow steps from the tap contact's edge, plus half the
# contact, in nm. The text of each rule must give the same distance.
proc qa::read_tap_rule {path} {
    if {![file readable $path]} {
        error "the Magic tech file $path is not there"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set style_unit ""
    set layers [dict create]
    set current ""
    set contact_nm [dict create]
    set rules [dict create]
    set pending ""
    foreach line $lines {
        set line [string trim $line]
        if {$pending ne ""} {
            append pending " " $line
            if {[string index $line end] eq "\\"} {
                set pending [string range $pending 0 end-1]
                continue
            }
            set line $pending
            set pending ""
        } elseif {[string match "cifmaxwidth *" $line] && [string index $line end] eq "\\"} {
            set pending [string range $line 0 end-1]
            continue
        }
        if {[regexp {^style\s+drc(\s|$)} $line]} {
            set style_unit drc
        } elseif {[regexp {^style\s} $line]} {
            set style_unit ""
        }
        if {$style_unit eq "drc" && [regexp {^scalefactor\s+(\S+)\s+nanometers$} $line -> scale]} {
            if {$scale != 10} {
                error "$path: the drc style's scalefactor is $scale, which this reader does not know"
            }
        }
        if {$style_unit eq "drc" && [regexp {^templayer\s+(\S+)\s+(\S+)$} $line -> name from]} {
            set current $name
            dict set layers $name [dict create from $from steps {} reach ""]
            continue
        }
        if {[regexp {^(layer|templayer|style|end)(\s|$)} $line]} {
            set current ""
        }
        if {$current ne ""} {
            if {[regexp {^grow\s+(\S+)$} $line -> step]} {
                if {![string is integer -strict $step] || $step <= 0} {
                    error "$path: templayer $current has a grow step '$step' that is no whole number of nm"
                }
                dict with layers $current { lappend steps $step }
            } elseif {[regexp {^and-not\s+(\S+)$} $line -> other] && [string match *_reach $other]} {
                dict set layers $current reach $other
            }
        }
        if {[regexp {^width\s+([np]sc)/li\s+(\S+)\s+"[^"]*\(licon\.1\)"} $line -> type size]} {
            dict set contact_nm $type $size
        }
        if {[regexp {^cifmaxwidth\s+(\S+)\s+0\s+bend_illegal\s+"(.*)"$} $line -> missing text]} {
            if {[regexp {\((LU\.[23])\)} $text -> rule]} {
                dict set rules $rule [dict create missing $missing text $text]
            }
        }
    }

    set found [dict create]
    foreach {rule contact} {LU.2 psc LU.3 nsc} {
        if {![dict exists $rules $rule]} {
            error "$path has no $rule rule"
        }
        set text [dict get $rules $rule text]
        if {![regexp {<\s*([0-9]+(?:\.[0-9]+)?)\s*um} $text -> stated]} {
            error "$path: the $rule rule's text gives no distance: $text"
        }
        set missing [dict get $rules $rule missing]
        if {![dict exists $layers $missing] || [dict get $layers $missing reach] eq ""} {
            error "$path: the $rule rule's layer $missing is not defined as diffusion less a reach layer"
        }
        set reach [dict get $layers $missing reach]
        if {![dict exists $layers $reach] || [llength [dict get $layers $reach steps]] == 0} {
            error "$path: the $rule reach layer $reach has no grow steps"
        }
        if {![string match "*$contact*" [dict get $layers $reach from]]} {
            error "$path: the $rule reach layer $reach does not start from the $contact contact"
        }
        if {![dict exists $contact_nm $contact]} {
            error "$path has no width rule for the $contact contact (licon.1)"
        }
        set grown 0
        foreach step [dict get $layers $reach steps] { incr grown $step }
        set reach_nm [expr {$grown + [dict get $contact_nm $contact] / 2}]
        if {$reach_nm != [qa::nm $stated]} {
            error "$path: $rule says $stated um, but its reach layer grows [expr {$grown / 1000.0}] um from a [expr {[dict get $contact_nm $contact] / 1000.0}] um contact"
        }
        dict set found $rule $reach_nm
    }
    if {[dict get $found LU.2] != [dict get $found LU.3]} {
        error "$path: LU.2 reaches [dict get $found LU.2] nm and LU.3 [dict get $found LU.3] nm; the template needs one tap rule"
    }
    return [expr {[dict get $found LU.2] / 1000.0}]
}

# Taps at a pitch of P sites leave no point of a row farther than P * site / 2 from a tap contact centre, measured
# as Magic's square grow measures. P is the largest whole number for which that is within the reach.
proc qa::tap_pitch {reach_um site_um} {
    set reach [qa::nm $reach_um]
    set site [qa::nm $site_um]
    if {$reach <= 0 || $site <= 0} {
        error "tap pitch needs a positive reach and site, not $reach_um and $site_um"
    }
    set pitch [expr {(2 * $reach) / $site}]
    if {$pitch < 1} {
        error "a reach of $reach_um um covers no site of $site_um um"
    }
    return $pitch
}
