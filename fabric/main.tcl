# via-map study: tclsh fabric/main.tcl [OUTPUT_FOLDER]; writes zr_base.tcl and viamap.md there
set here [file dirname [file normalize [info script]]]
source [file join $here viamap.tcl]
source [file join $here family.tcl]
cd [file join $here ..]

set functions {zr_inv_2 zr_buf_1 zr_nand2_1 zr_nor2_1 zr_aoi21_1}
set further {nand3 nor3 oai21 aoi22 oai22 aoi211 oai211 buf_2}
set peers {zr_inv_2 sky130_fd_sc_hd__inv_2 zr_aoi21_1 sky130_fd_sc_hd__a21oi_1}

proc read_bases {} {
    return [viamap::read_text fabric/bases.tcl "list of bases"]
}

proc describe {entry name} {
    return [viamap::check_description [family::[dict get $entry family] $name [dict get $entry spec]] "base $name"]
}

# A device whose terminals are all rails is a dummy of the schematic, which the tool's rule for an unused pair
# stands for, so that a base with fewer pairs is asked about the function alone.
proc function_only {target} {
    dict set target devices [lmap device [dict get $target devices] {
        if {[dict get $device d] in {VPWR VGND} && [dict get $device g] in {VPWR VGND} && [dict get $device s] in {VPWR VGND}} {
            continue
        }
        set device
    }]
    return $target
}

proc target {cell} {
    return [function_only [viamap::read_netlist [file join cells $cell.spice]]]
}

# the li1 options of a base: its level pieces, risers and tall pieces
proc li1_options {base} {
    return [lsearch -all -inline -regexp [dict keys [dict get $base options]] {^(V[12]_|rise_|tall)}]
}

# the met1 lines of a base, a split line counted once
proc line_count {base} {
    set xs {}
    dict for {name conductor} [dict get $base conductors] {
        if {[dict get $conductor kind] eq "line"} {
            lassign [lindex [dict get $conductor rects] 0] x1 y1 x2 y2
            lappend xs [format %.3f [expr {($x1 + $x2) / 2}]]
        }
    }
    return [llength [lsort -unique $xs]]
}

proc key_less {first second} {
    foreach a $first b $second {
        if {$a != $b} {
            return [expr {$a < $b}]
        }
    }
    return 0
}

proc pair_count {base} {
    return [llength [lsort -unique [lmap {name device} [dict get $base devices] {dict get $device pair}]]]
}

# the diffusion area on nets that are no rail, of one answer
proc signal_area {base nets} {
    set area 0.0
    dict for {name conductor} [dict get $base conductors] {
        if {[dict exists $conductor area] && [dict exists $nets $name] && [dict get $nets $name] ni {VPWR VGND}} {
            set area [expr {$area + [dict get $conductor area]}]
        }
    }
    return [format %.4f $area]
}

# jobs

# A base: each function alone and all five together. A base that takes all five is asked again for the
# least diffusion on signal nets, then the fewest li1 options; one that takes each alone but not all five is
# asked without each function in turn.
proc base_job {folder name} {
    global functions
    set entry [dict get [read_bases] $name]
    set base [describe $entry $name]
    set targets [lmap cell $functions {target $cell}]
    set result [dict create pairs [pair_count $base] lines [line_count $base] sites [dict get $base sites] alone {}]
    foreach cell $functions target $targets {
        dict lappend result alone [dict get [viamap::solve $base [list $target] [file join $folder $name $cell] 0] status]
    }
    set all [viamap::solve $base $targets [file join $folder $name all] 1 [list signal [list options {*}[li1_options $base]]]]
    dict set result all [dict get $all status]
    if {[dict get $all status] eq "sat"} {
        dict set result options [dict get $all options]
        dict set result signal [format %.4f [expr {[lindex [dict get $all costs] 0] / 10000.0}]]
        dict set result li1 [lindex [dict get $all costs] 1]
        dict set result each [lmap answer [dict get $all targets] {signal_area $base [dict get $answer nets]}]
    } elseif {"unsat" ni [dict get $result alone]} {
        foreach cell $functions {
            set others [lmap other $functions target $targets {
                if {$other eq $cell} continue
                set target
            }]
            dict lappend result without [dict get [viamap::solve $base $others [file join $folder $name without_$cell] 0] status]
        }
        # two functions that each free the other four are asked about alone together
        set freeing [lmap cell $functions status [dict get $result without] {
            if {$status ne "sat"} continue
            set cell
        }]
        if {[llength $freeing] == 2} {
            set pair [lmap cell $freeing {lindex $targets [lsearch $functions $cell]}]
            dict set result pair [dict get [viamap::solve $base $pair [file join $folder $name pair] 0] status]
        }
    }
    return $result
}

# one configuration on the frozen base: least diffusion on signal nets, then fewest contacts
proc configuration_job {folder cell} {
    set frozen [viamap::read_description [file join $folder frozen.tcl]]
    set answer [viamap::solve $frozen [list [target $cell]] [file join $folder $cell] 1 {signal contacts}]
    if {[dict get $answer status] ne "sat"} {
        viamap::fail "$cell does not fit the frozen base"
    }
    return [lindex [dict get $answer targets] 0]
}

# The netlists of a further function: one, or one for each order of its series stacks that no renaming of its
# inputs makes equal (NAME.ORDER.spice).
proc further_netlists {function} {
    set paths [glob -nocomplain [file join fabric functions $function.spice]]
    lappend paths {*}[lsort [glob -nocomplain [file join fabric functions $function.*.spice]]]
    if {![llength $paths]} {
        viamap::fail "fabric/functions holds no netlist of $function"
    }
    return $paths
}

# the order of a further function's netlist NAME.ORDER.spice, empty where it has one
proc order_of {path} {
    return [lindex [split [file rootname [file tail $path]] .] 1]
}

# A further function on the chosen base with its options open, in each of its orders, and where an order fits,
# that order beside the five library functions on one choice of the options.
proc spare_job {folder function} {
    global functions
    set name [string trim [lindex [split [viamap::read_text [file join $folder chosen] "chosen base"] \n] 0]]
    set open [describe [dict get [read_bases] $name] $name]
    set five [lmap cell $functions {target $cell}]
    set result [dict create open {} joint {}]
    foreach path [further_netlists $function] {
        set order [order_of $path]
        set target [function_only [viamap::read_netlist $path]]
        set status [dict get [viamap::solve $open [list $target] [file join $folder $function open$order] 0] status]
        dict lappend result open [list $order $status]
        if {$status eq "sat"} {
            set status [dict get [viamap::solve $open [concat $five [list $target]] [file join $folder $function joint$order] 0] status]
        }
        dict lappend result joint [list $order $status]
    }
    return $result
}

# a further function alone, in each of its orders, on the frozen base
proc further_job {folder function} {
    set frozen [viamap::read_description [file join $folder frozen.tcl]]
    set result {}
    foreach path [further_netlists $function] {
        set order [order_of $path]
        set target [function_only [viamap::read_netlist $path]]
        lappend result [list $order [dict get [viamap::solve $frozen [list $target] [file join $folder $function frozen$order] 0] status]]
    }
    return $result
}

if {[lindex $argv 0] eq "-job"} {
    lassign $argv - folder kind name
    set result [${kind}_job $folder $name]
    set handle [open [file join $folder jobs $kind.$name] w]
    puts $handle $result
    close $handle
    exit 0
}

# Jobs run as processes of their own, as many at once as ZR_JOBS or the cores; each starts its own z3.
proc run_jobs {folder jobs} {
    global finished
    set limit [expr {[info exists ::env(ZR_JOBS)] ? $::env(ZR_JOBS) : [exec nproc]}]
    file mkdir [file join $folder jobs]
    set waiting $jobs
    set running 0
    set failures {}
    set results [dict create]
    while {[llength $waiting] || $running} {
        while {[llength $waiting] && $running < $limit} {
            set waiting [lassign $waiting job]
            lassign $job kind name
            file delete [file join $folder jobs $kind.$name]
            set channel [open "|[list [info nameofexecutable] [file join $::here main.tcl] -job $folder $kind $name] 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list job_output $channel $job]
            incr running
        }
        vwait finished
        incr running -1
        lassign $finished job status output
        lassign $job kind name
        set path [file join $folder jobs $kind.$name]
        if {$status || ![file exists $path]} {
            lappend failures "$kind $name: [string trim $output]"
            continue
        }
        dict set results $name [viamap::read_text $path "result of job $kind $name"]
    }
    if {[llength $failures]} {
        viamap::fail "[llength $failures] jobs failed: [join $failures {; }]"
    }
    return $results
}

proc job_output {channel job} {
    global outputs finished
    append outputs($channel) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set status [catch {close $channel} message]
        set finished [list $job $status "$outputs($channel) $message"]
        unset outputs($channel)
    }
}

set folder [file normalize [expr {$argc ? [lindex $argv 0] : [file join build fabric]}]]
file mkdir $folder
set bases [read_bases]

# every studied base
set results [run_jobs $folder [lmap name [dict keys $bases] {list base $name}]]
set verdicts [dict create]
foreach name [dict keys $bases] {
    dict set verdicts $name [dict get $results $name]
}

# The library's base: the template's four pairs and six lines, all five functions, fewest sites, then least
# diffusion on signal nets, then fewest li1 options, then the first listed.
set chosen ""
set best ""
dict for {name verdict} $verdicts {
    if {[dict get $verdict pairs] != 4 || [dict get $verdict lines] != 6 || [dict get $verdict all] ne "sat"} {
        continue
    }
    set key [list [dict get $verdict sites] [expr {round([dict get $verdict signal] * 10000)}] [dict get $verdict li1]]
    if {$chosen eq "" || [key_less $key $best]} {
        set chosen $name
        set best $key
    }
}
if {$chosen eq ""} {
    viamap::fail "no base of four pairs and six lines realises all five functions"
}

# The chosen base's options are fixed for the five functions and for the further functions that fit beside
# them, taken in the table's order while they fit together. Of a function's orders only the first that fits
# beside the five is tried. The signal diffusion of the five is the first objective and the li1 options the
# second.
set base [describe [dict get $bases $chosen] $chosen]
set handle [open [file join $folder chosen] w]
puts $handle $chosen
close $handle
set spares [run_jobs $folder [lmap function $further {list spare $function}]]
set kept {}
set options [dict get $verdicts $chosen options]
set five [lmap cell $functions {target $cell}]
foreach function $further {
    set index [lsearch -index 1 [dict get $spares $function joint] sat]
    if {$index < 0} {
        continue
    }
    set path [lindex [further_netlists $function] $index]
    set trial [concat $kept [list [list $function [function_only [viamap::read_netlist $path]]]]]
    set answer [viamap::solve $base [concat $five [lmap entry $trial {lindex $entry 1}]] [file join $folder kept_$function] 1 \
        [list [list signal [llength $five]] [list options {*}[li1_options $base]]]]
    if {[dict get $answer status] eq "sat"} {
        set kept $trial
        set options [dict get $answer options]
    }
}
set kept [lmap entry $kept {lindex $entry 0}]

# the chosen base frozen, and each configuration on it
set frozen [viamap::freeze $base $options]
set frozen [viamap::check_description $frozen "frozen $chosen"]
viamap::check_frozen $frozen
set handle [open [file join $folder frozen.tcl] w]
dict for {key value} $frozen {
    puts $handle [list $key $value]
}
close $handle
set answers [run_jobs $folder [concat [lmap cell $functions {list configuration $cell}] [lmap function $further {list further $function}]]]

set configurations [dict create]
foreach cell $functions {
    set target [viamap::read_netlist [file join cells $cell.spice]]
    set one [dict get $answers $cell]
    set pins [dict create]
    foreach port [concat [dict get $target inputs] [dict get $target outputs]] {
        set track [dict get $one tracks $port]
        foreach name [lsort [dict keys [dict get $one nets]]] {
            set conductor [dict get $frozen conductors $name]
            if {[dict get $one nets $name] eq $port && [dict exists $conductor pin] && [dict get $conductor pin] &&
                $track in [viamap::tracks [lindex [dict get $conductor rects] 0]]} {
                dict set pins $port [list $name {*}[viamap::pin_point $frozen $name $track]]
                break
            }
        }
        if {![dict exists $pins $port]} {
            viamap::fail "$cell has no pin conductor on $port"
        }
    }
    dict set configurations $cell [dict create ports [dict get $target ports] inputs [dict get $target inputs] \
        outputs [dict get $target outputs] contacts [dict get $one contacts] \
        placements [dict get $one placements] nets [dict get $one nets] pins $pins]
}
dict set frozen configurations $configurations

# the frozen base and its via maps
set handle [open [file join $folder zr_base.tcl] w]
puts $handle "# Generated by fabric/main.tcl from fabric/bases.tcl ($chosen) and the cells' schematics; do not edit"
dict for {key value} $frozen {
    puts $handle "$key {"
    if {$key in {conductors devices contacts links configurations}} {
        dict for {entry body} $value {
            puts $handle "    [list $entry $body]"
        }
    } else {
        puts $handle "    $value"
    }
    puts $handle "}"
}
close $handle

# the peers' areas from the kit's LEF
set lef [viamap::read_text [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef] "kit's LEF"]
set peer_area [dict create]
foreach {cell peer} $peers {
    if {![regexp "MACRO $peer\\s.*?SIZE (\[0-9.\]+) BY (\[0-9.\]+) ;" $lef -> x y]} {
        viamap::fail "the kit's LEF gives no size for $peer"
    }
    dict set peer_area $peer [expr {$x * $y}]
}

# the report
proc yes_no {verdicts} {
    return [join [lmap verdict $verdicts {expr {$verdict eq "sat" ? "sat" : "unsat"}}] " | "]
}
set width [expr {[dict get $frozen sites] * $zr::site_width}]
set area [expr {$width * $zr::row_height}]
set lines {}
dict for {name conductor} [dict get $frozen conductors] {
    if {[dict get $conductor kind] eq "line"} {
        lassign [lindex [dict get $conductor rects] 0] x1 y1 x2 y2
        lappend lines [format "%s (x %.3f, %.3f wide, y %.3f to %.3f)" $name [expr {($x1 + $x2) / 2}] [expr {$x2 - $x1}] $y1 $y2]
    }
}
set report {}
lappend report "<!-- Generated by fabric/main.tcl (tclsh fabric/main.tcl); edit the tool or fabric/bases.tcl, not this file -->"
lappend report "# Via-map study" ""
lappend report "The base block is a fixed array of transistors whose diffusion, poly, li1 and met1 are the same in every cell cut from it. A configuration adds only poly licons and mcons. The via-map tool (\`fabric/viamap.tcl\`) states, for a base and a target transistor netlist, the exact question of whether such a set of contacts exists: each target device on a base device of its type, one net on each conductor, every net in one piece, no contact between two nets, a pin on every signal net on a met2 track of its own, so that no two ports of a cell share a track, and unused pairs on rail columns only, with their gates on VGND as the dummies of the schematics. z3 decides it, so a verdict of unsat is a proof for that base. Open choices of a base (where lines split, which li1 pieces exist and join, which gate pads exist) are options that one answer must fix for all five functions together." ""
lappend report "The model also holds the geometry that a configuration must not break. Two licon sites closer than 0.17 um, or two mcon sites closer than 0.19 um, are never both placed. Optional li1 shapes keep 0.17 um from every li1 shape that they do not join, and a gate's licon site has li1 0.08 um past it on two opposite sides. The frozen base is checked again, whole, for the li1 and met1 enclosure of every contact site and the li1 and met1 spacing between conductors, before it is written. Magic and KLayout DRC of the drawn cells check every rule of the kit." ""
lappend report "## Choosing the base" ""
lappend report "The library's base is the template's four P/N pairs under six met1 lines. Of the bases of that template that realise all five functions on one choice of their options, the study takes the one of fewest sites, and between bases of equal width the one with the least diffusion on signal nets, because at ss_100C_1v60 the sleep leakage of these cells is mostly drain junction current. Where those are equal too, it takes the one with fewer li1 options, and then the one listed first in fabric/bases.tcl. That area is the sum over the five configurations of the source and drain diffusion on nets that are no rail (columns between two gates are 0.52 um long at the nfets and 0.54 um at the pfets, end columns 0.405 and 0.415 um, all 0.36 um wide). The tool finds it as its first objective and the fewest li1 options as its second, over all five functions together, and each configuration is then placed on the frozen base with the least signal diffusion first and the fewest contacts second." ""
lappend report "For a base that realises each function alone but not all five, each function is left out in turn, and the table names those without which the other four fit one choice of options. Where exactly two are named, the two are asked about alone together, and where that is unsat they are the pair that can't share the base's options. A base on which a function is unsat alone is blocked by that function." ""
lappend report "No base at a 0.46 um contacted pitch realises more than INV_2 (nominal, strip7, islands6, islands7narrow). There, neighbouring positions on a level are 0.23 um apart, closer than the li1 spacing allows between two pieces, so a level can't be cut between them. The same holds within a 0.46 or 0.50 um pair of the eight-site bases. The study does not print which constraints make a base unsat, so that is the likely cause and not a proof. Another li1 level is not a candidate with these diffusions. Between the li1 of the N contacts (top at 0.655 um) and of the P contacts (bottom at 1.725 um) there is 1.07 um, room for two levels of 0.17 um at the 0.17 um li1 spacing, where three would need 1.19 um." ""
lappend report "## Bases studied" ""
lappend report "Each function alone, all five on one choice of the base's options, the least signal diffusion of the five together where they fit, and what blocks a base where they don't." ""
lappend report "| Base | Description | Pairs | Lines | Sites | Area (um2) | [join $functions { | }] | all five | Signal diffusion (um2) | Blocked by |"
lappend report "|---|---|---|---|---|---|[string repeat ---| [expr {[llength $functions] + 3}]]"
dict for {name verdict} $verdicts {
    set signal [expr {[dict exists $verdict signal] ? [dict get $verdict signal] : "-"}]
    set blocked -
    set alone [lmap cell $functions status [dict get $verdict alone] {
        if {$status eq "sat"} continue
        set cell
    }]
    if {[llength $alone] == [llength $functions]} {
        set blocked "every function (alone)"
    } elseif {[llength $alone]} {
        set blocked "[join $alone { and }] (alone)"
    }
    if {[dict exists $verdict without]} {
        set blocked [lmap cell $functions status [dict get $verdict without] {
            if {$status ne "sat"} continue
            set cell
        }]
        if {[dict exists $verdict pair] && [dict get $verdict pair] eq "unsat"} {
            set blocked "[join $blocked { with }] (the two alone are unsat)"
        } elseif {[llength $blocked]} {
            set blocked "[join $blocked { or }] (left out, the other four fit)"
        } else {
            set blocked "no single function"
        }
    }
    set sites [dict get $verdict sites]
    lappend report "| $name | [dict get $bases $name about] | [dict get $verdict pairs] | [dict get $verdict lines] | $sites | [format %.4f [expr {$sites * $zr::site_width * $zr::row_height}]] | [yes_no [dict get $verdict alone]] | [dict get $verdict all] | $signal | $blocked |"
}
lappend report "" "## The chosen base" ""
lappend report "Base \`$chosen\`: [dict get $bases $chosen about]. It is [format %.2f $width] um wide, [format %.4f $area] um2 in area."
foreach {cell peer} $peers {
    lappend report "That is [format %.3f [expr {$area / [dict get $peer_area $peer]}]] times the area of $peer ([format %.4f [dict get $peer_area $peer]] um2, from the kit's LEF)."
}
lappend report "" "| Item | Value |" "|---|---|"
lappend report "| Sites | [dict get $frozen sites] |"
set islands {}
foreach island [dict get $frozen diffusion] {
    lappend islands "gates at [join [dict get $island gates] {, }] um, pitch [dict get $island pitch] um"
}
lappend report "| Diffusion islands | [join $islands {; }] |"
lappend report "| met1 lines | [join $lines {, }] |"
set whole [lmap {link entry} [dict get $frozen links] {
    if {![string match L*whole $link]} continue
    string range $link 0 end-5
}]
lappend report "| Whole lines (lower and upper parts joined) | [join $whole {, }] |"
set levels [dict get [dict merge [list levels $family::levels] [dict get $bases $chosen spec]] levels]
lappend report "| li1 levels | [join [lmap {level band} $levels {string cat $level ": " [join $band { to }] " um"}] {, }] |"
lappend report "| Contact sites | [dict size [dict get $frozen contacts]] |" ""
lappend report "## Via maps" "" "Each configuration's contacts, as the tool placed them on the frozen base (least signal diffusion, then fewest contacts), and its diffusion on signal nets." ""
dict for {cell configuration} $configurations {
    lappend report "- $cell ([signal_area $frozen [dict get $configuration nets]] um2): [join [dict get $configuration contacts] {, }]"
}
lappend report "" "Each signal pin is a met1 line, reached at a met2 track (x) and a met1 track (y) inside it, the lowest point where a via1 and its met1 keep the met1 spacing from the rails' branches and the other lines." ""
lappend report "| Cell | Pin | Line | x (um) | y (um) |" "|---|---|---|---|---|"
dict for {cell configuration} $configurations {
    dict for {port pin} [dict get $configuration pins] {
        lassign $pin line x y
        lappend report "| $cell | $port | $line | $x | $y |"
    }
}
lappend report "" "The names of the contact sites read as follows. N3_rail joins column N3 to VGND and P3_rail column P3 to VPWR. N3_line and P3_line join a column to the lower or upper part of the line over it. V1_G2_gate is the poly licon of gate G2 on level 1, and V2_L4hi_up the mcon from a level-2 piece to the line L4hi above it. The whole geometry of the frozen base is in fabric/zr_base.tcl."
lappend report "" "## Further functions" ""
lappend report "What else the base's four pairs realise, each function alone (netlists in \`fabric/functions/\`): on \`$chosen\` with its options still open, beside the five library functions on one choice of the options, and on the frozen base that the library draws, where a spare is changed by its contacts only. The tool keeps a netlist's order of series devices, so where a function's series stacks can stand in orders that no renaming of its inputs makes equal, each order is a netlist of its own (NAME.ORDER.spice), and the function is sat where one order is. The frozen options keep [expr {[llength $kept] ? [join $kept {, }] : {no further function}}] beside the five. No cell of these is drawn yet." ""
lappend report "| Function | Orders tried | Options open | Beside the five | Frozen base |" "|---|---|---|---|---|"
proc verdict {orders} {
    set sat [lmap entry $orders {
        lassign $entry order status
        if {$status ne "sat"} continue
        set order
    }]
    if {![llength $sat]} {
        return unsat
    }
    if {[llength $orders] == 1} {
        return sat
    }
    return "sat ([join $sat {, }])"
}
foreach function $further {
    lappend report "| $function | [llength [further_netlists $function]] | [verdict [dict get $spares $function open]] | [verdict [dict get $spares $function joint]] | [verdict [dict get $answers $function]] |"
}
lappend report "" "Made by \`tclsh fabric/main.tcl\`, which writes build/fabric/viamap.md and build/fabric/zr_base.tcl; the committed copies must equal them."
set handle [open [file join $folder viamap.md] w]
puts $handle [join $report \n]
close $handle
puts "chosen $chosen; all five: [join [lmap {name verdict} $verdicts {string cat $name " " [dict get $verdict all]}] {, }]"
