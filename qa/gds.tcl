# GDSII stream reader: structures as written, coordinates in database units

namespace eval qa::gds {
    # record types: name, data type (0 none, 1 bits, 2 int2, 3 int4, 5 real8, 6 ASCII) and length of data in
    # bytes (-1 any)
    variable records {
        0 {HEADER 2 2}  1 {BGNLIB 2 24}  2 {LIBNAME 6 -1}  3 {UNITS 5 16}  4 {ENDLIB 0 0}
        5 {BGNSTR 2 24}  6 {STRNAME 6 -1}  7 {ENDSTR 0 0}  8 {BOUNDARY 0 0}  9 {PATH 0 0}
        10 {SREF 0 0}  11 {AREF 0 0}  12 {TEXT 0 0}  13 {LAYER 2 2}  14 {DATATYPE 2 2}  15 {WIDTH 3 4}
        16 {XY 3 -1}  17 {ENDEL 0 0}  18 {SNAME 6 -1}  19 {COLROW 2 4}  21 {NODE 0 0}  22 {TEXTTYPE 2 2}
        23 {PRESENTATION 1 2}  25 {STRING 6 -1}  26 {STRANS 1 2}  27 {MAG 5 8}  28 {ANGLE 5 8}
        31 {REFLIBS 6 -1}  32 {FONTS 6 -1}  33 {PATHTYPE 2 2}  34 {GENERATIONS 2 2}  35 {ATTRTABLE 6 -1}
        38 {ELFLAGS 1 2}  42 {NODETYPE 2 2}  43 {PROPATTR 2 2}  44 {PROPVALUE 6 -1}  45 {BOX 0 0}
        46 {BOXTYPE 2 2}  47 {PLEX 3 4}  48 {BGNEXTN 3 4}  49 {ENDEXTN 3 4}  54 {FORMAT 2 2}
        55 {MASK 6 -1}  56 {ENDMASKS 0 0}
    }
    variable kinds {8 boundary 9 path 10 sref 11 aref 12 text 21 node 45 box}
}

# A GDS real: sign bit, 7-bit exponent in excess 64 and a 56-bit fraction, so value = fraction / 2^56 * 16^(e-64).
# The fraction is rounded to 53 bits in integers (half to even) before the power of two is applied, so the double
# returned is the one nearest the exact value.
proc qa::gds::real8 {word} {
    set negative [expr {($word >> 63) & 1}]
    set exponent [expr {($word >> 56) & 0x7f}]
    set fraction [expr {$word & 0xffffffffffffff}]
    if {$fraction == 0} {
        return 0.0
    }
    set power [expr {4 * ($exponent - 64) - 56}]
    set bits 0
    for {set rest $fraction} {$rest > 0} {set rest [expr {$rest >> 1}]} {
        incr bits
    }
    if {$bits > 53} {
        set shift [expr {$bits - 53}]
        set kept [expr {$fraction >> $shift}]
        set dropped [expr {$fraction & ((1 << $shift) - 1)}]
        set half [expr {1 << ($shift - 1)}]
        if {$dropped > $half || ($dropped == $half && ($kept & 1))} {
            incr kept
        }
        set fraction $kept
        incr power $shift
    }
    set value [expr {double($fraction) * 2.0 ** $power}]
    return [expr {$negative ? -$value : $value}]
}

proc qa::gds::text {data at length} {
    binary scan $data @${at}a$length text
    return [string trimright $text \0]
}

# Reads a whole stream file: a dict of dbu_um, user_units, libname and structures (name -> list of elements).
# Each element is a dict of kind, layer, datatype, xy (flat, in dbu) and at (byte offset of its first XY record),
# with width, pathtype, bgnextn and endextn for a path, sname, strans, mag and angle for a reference, colrow for
# an aref, and string for a text, where the file gives them.
proc qa::gds::read {path} {
    variable records
    variable kinds
    if {![file isfile $path] || ![file readable $path]} {
        error "the GDS $path is not there"
    }
    set handle [open $path rb]
    set data [::read $handle]
    close $handle
    set size [string length $data]

    set structures [dict create]
    set units ""
    set libname ""
    # 0 outside a structure, 1 after BGNSTR, 2 after STRNAME
    set state 0
    set kind ""
    set ended 0
    set at 0
    while {!$ended} {
        if {$at + 4 > $size} {
            error "$path: byte $at: the file is cut short, with no ENDLIB ($size bytes in all)"
        }
        binary scan $data @${at}Sucucu length type form
        if {![dict exists $records $type]} {
            error "$path: byte $at: unknown record type $type"
        }
        lassign [dict get $records $type] name expected fixed
        if {$length < 4 || $length % 2} {
            error "$path: byte $at: the $name record has a length of $length bytes, which doesn't fit a record"
        }
        if {$at + $length > $size} {
            error "$path: byte $at: the file is cut short inside a $name record of $length bytes ($size bytes in all)"
        }
        set count [expr {$length - 4}]
        set body [expr {$at + 4}]
        if {$form != $expected} {
            error "$path: byte $at: the $name record has data type $form, where $expected is expected"
        }
        if {($fixed >= 0 && $count != $fixed) || ($expected == 3 && $count % 4)} {
            error "$path: byte $at: the $name record has a length of $length bytes, which doesn't fit its data"
        }
        if {$kind eq "" && $type in {13 14 15 16 17 18 19 22 25 26 27 28 33 42 46 48 49}} {
            error "$path: byte $at: a $name record outside an element"
        }

        switch -- $type {
            3 {
                binary scan $data @${body}WuWu user metres
                set units [list [qa::gds::real8 $user] [qa::gds::real8 $metres]]
                if {[lindex $units 1] <= 0} {
                    error "$path: byte $at: UNITS gives [lindex $units 1] m per database unit"
                }
            }
            2 {
                set libname [qa::gds::text $data $body $count]
            }
            4 {
                if {$state} {
                    error "$path: byte $at: ENDLIB inside a structure"
                }
                set ended 1
            }
            5 {
                if {$state} {
                    error "$path: byte $at: BGNSTR inside a structure"
                }
                set state 1
                set elements {}
            }
            6 {
                if {$state != 1} {
                    error "$path: byte $at: STRNAME not after BGNSTR"
                }
                set structure [qa::gds::text $data $body $count]
                if {[dict exists $structures $structure]} {
                    error "$path: byte $at: structure $structure is written twice"
                }
                set state 2
            }
            7 {
                if {$state != 2 || $kind ne ""} {
                    error "$path: byte $at: ENDSTR with no named structure open, or inside an element"
                }
                dict set structures $structure $elements
                set state 0
            }
            8 - 9 - 10 - 11 - 12 - 21 - 45 {
                if {$state != 2 || $kind ne ""} {
                    error "$path: byte $at: a $name element outside a named structure or inside another element"
                }
                set kind [dict get $kinds $type]
                set element [dict create kind $kind]
                set xy {}
                set started $at
            }
            13 - 14 - 22 - 42 - 46 - 33 {
                binary scan $data @${body}S value
                dict set element [dict get {13 layer 14 datatype 22 datatype 42 datatype 46 datatype 33 pathtype} $type] $value
            }
            15 - 48 - 49 {
                binary scan $data @${body}I value
                dict set element [dict get {15 width 48 bgnextn 49 endextn} $type] $value
            }
            16 {
                if {$count % 8} {
                    error "$path: byte $at: the XY record holds [expr {$count / 4}] numbers, an odd count"
                }
                if {![llength $xy]} {
                    dict set element at $at
                }
                binary scan $data @${body}I[expr {$count / 4}] numbers
                lappend xy {*}$numbers
            }
            18 - 25 {
                dict set element [expr {$type == 18 ? "sname" : "string"}] [qa::gds::text $data $body $count]
            }
            19 {
                binary scan $data @${body}SS columns rows
                dict set element colrow [list $columns $rows]
            }
            26 {
                binary scan $data @${body}Su bits
                dict set element strans $bits
            }
            27 - 28 {
                binary scan $data @${body}Wu word
                dict set element [expr {$type == 27 ? "mag" : "angle"}] [qa::gds::real8 $word]
            }
            17 {
                dict set element xy $xy
                qa::gds::check_element $path $started $element
                lappend elements $element
                set kind ""
            }
        }
        set at [expr {$at + $length}]
    }

    if {$units eq ""} {
        error "$path: byte $at: the library has no UNITS record"
    }
    # Writers may pad the file with zeros to a whole block after ENDLIB.
    set tail [string range $data $at end]
    if {[string trimleft $tail \0] ne ""} {
        error "$path: byte $at: [string length $tail] bytes after ENDLIB that are not padding"
    }

    # round off the tail of the 56-bit fraction, so that 1e-9 m reads as 0.001 um
    set dbu_um [expr {double([format %.12g [expr {[lindex $units 1] * 1e6}]])}]
    return [dict create dbu_um $dbu_um user_units [lindex $units 0] libname $libname structures $structures]
}

# what each kind of element must hold
proc qa::gds::check_element {path at element} {
    set kind [dict get $element kind]
    set points [expr {[llength [dict get $element xy]] / 2}]
    set needs [dict get {
        boundary {layer datatype} path {layer datatype} box {layer datatype} node {layer datatype}
        text {layer datatype string} sref {sname} aref {sname colrow}
    } $kind]
    foreach key $needs {
        if {![dict exists $element $key]} {
            error "$path: byte $at: a $kind element with no [dict get {layer LAYER datatype DATATYPE string STRING sname SNAME colrow COLROW} $key] record"
        }
    }
    set least [dict get {boundary 4 path 2 box 5 node 1 text 1 sref 1 aref 3} $kind]
    set most [dict get {boundary -1 path -1 box 5 node 50 text 1 sref 1 aref 3} $kind]
    if {$points < $least || ($most >= 0 && $points > $most)} {
        error "$path: byte $at: a $kind element with $points points in XY"
    }
    if {$kind eq "aref"} {
        lassign [dict get $element colrow] columns rows
        if {$columns < 1 || $rows < 1} {
            error "$path: byte $at: an aref of $columns columns and $rows rows"
        }
    }
}

proc qa::gds::structure_names {path} {
    return [dict keys [dict get [qa::gds::read $path] structures]]
}
