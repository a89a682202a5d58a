# LEF 5.x reader for cell libraries and the sites of a technology LEF

namespace eval qa::lef {
    variable path ""
    variable words {}
    variable lines {}
    variable source {}
    variable at 0
    variable values {}
    # the LAYER blocks read so far, name -> TYPE, and the one being read
    variable layers {}
    variable layer ""

    # top-level blocks that close with END and their name, and those that close with END and their keyword
    variable named_blocks {NONDEFAULTRULE ARRAY}
    variable keyword_blocks {UNITS PROPERTYDEFINITIONS SPACING IRDROP NOISETABLE CORRECTIONTABLE}

    # the words that the statements we read may hold
    variable allowed {
        CLASS {COVER RING BLOCK PAD CORE ENDCAP BUMP BLACKBOX SOFT INPUT OUTPUT INOUT POWER SPACER AREAIO FEEDTHRU
               TIEHIGH TIELOW ANTENNACELL WELLTAP PRE POST TOPLEFT TOPRIGHT BOTTOMLEFT BOTTOMRIGHT}
        SYMMETRY {X Y R90}
        DIRECTION {INPUT OUTPUT TRISTATE INOUT FEEDTHRU}
        USE {SIGNAL ANALOG POWER GROUND CLOCK}
        SHAPE {ABUTMENT RING FEEDTHRU}
    }
}

# Reads a LEF file: a dict of macros, sites, vias, layers (name -> TYPE) and values (see qa::lef::macro,
# qa::lef::site and qa::lef::geometry for the parts).
proc qa::lef::read {file} {
    variable path
    variable words
    variable lines
    variable source
    variable at
    variable values
    variable named_blocks
    variable keyword_blocks
    if {![file isfile $file] || ![file readable $file]} {
        error "the LEF $file is not there"
    }
    set handle [open $file]
    set text [::read $handle]
    close $handle

    set path $file
    set source [split $text \n]
    qa::lef::tokenise
    set at 0
    set values {}

    variable layers
    variable layer
    set macros [dict create]
    set sites [dict create]
    set vias [dict create]
    set layers [dict create]
    set layer ""
    set total [llength $words]
    while {$at < $total} {
        set word [lindex $words $at]
        set line [lindex $lines $at]
        incr at
        switch -- $word {
            MACRO {
                set name [qa::lef::name MACRO]
                if {[dict exists $macros $name]} {
                    qa::lef::fail $line "MACRO $name is defined twice"
                }
                dict set macros $name [qa::lef::macro $name $line]
            }
            SITE {
                set name [qa::lef::name SITE]
                if {[dict exists $sites $name]} {
                    qa::lef::fail $line "SITE $name is defined twice"
                }
                dict set sites $name [qa::lef::site $name $line]
            }
            VIA {
                # A fixed via keeps its shapes. A generated via's parameters (VIARULE, CUTSIZE and so on) are
                # skipped, so it reads as a via with no shapes.
                set name [qa::lef::name VIA]
                if {[lindex $words $at] in {DEFAULT GENERATED}} {
                    incr at
                }
                dict set vias $name [qa::lef::geometry "VIA $name" $line $name]
            }
            BEGINEXT {
                qa::lef::skip_to ENDEXT "BEGINEXT" $line
            }
            END {
                set what [qa::lef::name END]
                if {$what ne "LIBRARY"} {
                    qa::lef::fail $line "END $what closes no block"
                }
                break
            }
            LAYER {
                set name [qa::lef::name LAYER]
                set layer $name
                dict set layers $name ""
                qa::lef::skip_block $name "LAYER $name" $line qa::lef::layer_statement
            }
            VIARULE {
                set name [qa::lef::name VIARULE]
                if {[lindex $words $at] eq "GENERATE"} {
                    incr at
                    if {[lindex $words $at] eq "DEFAULT"} {
                        incr at
                    }
                }
                qa::lef::skip_block $name "VIARULE $name" $line qa::lef::viarule_statement
            }
            default {
                if {$word in $named_blocks} {
                    set name [qa::lef::name $word]
                    qa::lef::skip_block $name "$word $name" $line
                } elseif {$word in $keyword_blocks} {
                    qa::lef::skip_block $word $word $line
                } else {
                    incr at -1
                    qa::lef::statement
                }
            }
        }
    }
    set library [dict create macros $macros sites $sites vias $vias layers $layers values $values]
    set words {}
    set lines {}
    set source {}
    set values {}
    return $library
}

# Splits the text into words, each with its line. A word is a string in double quotes or a run of other
# characters up to white space; # outside a string starts a comment.
proc qa::lef::tokenise {} {
    variable source
    variable words
    variable lines
    set words {}
    set lines {}
    set number 0
    foreach text $source {
        incr number
        if {[string first "#" $text] < 0 && [string first "\"" $text] < 0} {
            foreach word [regexp -all -inline {\S+} $text] {
                lappend words $word
                lappend lines $number
            }
            continue
        }
        foreach word [regexp -all -inline {"[^"]*"|"|#|[^\s"#]+} $text] {
            if {$word eq "#"} {
                break
            }
            if {$word eq "\""} {
                qa::lef::fail $number "a string is not closed on its line"
            }
            lappend words $word
            lappend lines $number
        }
    }
}

proc qa::lef::fail {line problem} {
    variable path
    variable source
    error "$path:$line: $problem: [string trim [lindex $source [expr {$line - 1}]]]"
}

# the next word, which must name something
proc qa::lef::name {after} {
    variable words
    variable lines
    variable at
    if {$at >= [llength $words]} {
        qa::lef::fail [lindex $lines end] "the file ends after $after"
    }
    set word [lindex $words $at]
    if {$word eq ";"} {
        qa::lef::fail [lindex $lines $at] "$after has no name"
    }
    incr at
    return $word
}

# The words of one statement up to its ";", which is consumed. Returns {line words}.
proc qa::lef::statement {} {
    variable words
    variable lines
    variable at
    set line [lindex $lines $at]
    set end [lsearch -exact -start $at $words ";"]
    if {$end < 0} {
        qa::lef::fail $line "the statement is not ended by \";\""
    }
    set found [lrange $words $at [expr {$end - 1}]]
    if {"END" in [lrange $found 1 end]} {
        qa::lef::fail $line "the statement is not ended by \";\" before END"
    }
    set at [expr {$end + 1}]
    return [list $line $found]
}

# Reads the END that closes a block of kind and name, opened at line opened; an END of another name is an error
proc qa::lef::closes {kind name opened} {
    variable at
    variable lines
    incr at
    set closing [qa::lef::name END]
    if {$closing ne $name} {
        qa::lef::fail [lindex $lines [expr {$at - 1}]] "$kind $name of line $opened is not closed by END $name before this END $closing"
    }
}

# the {w h} of a statement SIZE w BY h of the block owner, whose words after SIZE are rest
proc qa::lef::size {line rest owner} {
    if {[llength $rest] != 3 || [lindex $rest 1] ne "BY"} {
        qa::lef::fail $line "SIZE of $owner must be 'SIZE w BY h'"
    }
    set size [lreplace $rest 1 1]
    qa::lef::numbers $line $size "SIZE of $owner"
    qa::lef::value $line SIZE $size
    return $size
}

# checks that each word is a LEF number
proc qa::lef::numbers {line numbers what} {
    foreach number $numbers {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $number]} {
            qa::lef::fail $line "$what has '$number' where a number must be"
        }
    }
}

# checks that a statement we read holds only its own words, which catches a missing ";" before it
proc qa::lef::words_of {line keyword found} {
    variable allowed
    if {![llength $found]} {
        qa::lef::fail $line "$keyword gives nothing"
    }
    foreach word $found {
        if {$word ni [dict get $allowed $keyword]} {
            qa::lef::fail $line "$keyword has '$word', which is not one of its words"
        }
    }
}

proc qa::lef::value {line keyword numbers} {
    variable values
    foreach number $numbers {
        lappend values [list $line $keyword $number]
    }
}

# A statement of a technology LEF's LAYER block: its lengths (PITCH, OFFSET, WIDTH, MINWIDTH and the distance of
# SPACING) go into values for the grid check, and its TYPE into layers; other statements are skipped.
proc qa::lef::layer_statement {line found} {
    variable layers
    variable layer
    set keyword [lindex $found 0]
    switch -- $keyword {
        TYPE {
            dict set layers $layer [lindex $found 1]
        }
        PITCH - OFFSET - WIDTH - MINWIDTH {
            set numbers [lrange $found 1 end]
            if {![llength $numbers]} {
                qa::lef::fail $line "$keyword gives no length"
            }
            qa::lef::numbers $line $numbers $keyword
            qa::lef::value $line $keyword $numbers
        }
        SPACING {
            set number [lindex $found 1]
            qa::lef::numbers $line [list $number] SPACING
            qa::lef::value $line SPACING [list $number]
        }
        SPACINGTABLE - ENCLOSURE {
            qa::lef::value $line $keyword [qa::lef::numbers_of $found]
        }
    }
}

# A statement of a VIARULE block: the lengths of its RECT, SPACING, ENCLOSURE, WIDTH and OVERHANG go into values.
proc qa::lef::viarule_statement {line found} {
    set keyword [lindex $found 0]
    if {$keyword in {RECT SPACING ENCLOSURE WIDTH OVERHANG METALOVERHANG}} {
        qa::lef::value $line $keyword [qa::lef::numbers_of $found]
    }
}

# the words of a statement that are numbers
proc qa::lef::numbers_of {found} {
    return [lmap word [lrange $found 1 end] {
        expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word] ? $word : [continue]}
    }]
}

# Skips a block statement by statement, to END and its name, handing each statement {line words} to the handler
# where there is one. An END of another name inside it closes a nested block.
proc qa::lef::skip_block {name what opened {handler ""}} {
    variable words
    variable at
    set total [llength $words]
    while {$at < $total} {
        if {[lindex $words $at] eq "END"} {
            incr at
            if {[qa::lef::name END] eq $name} {
                return
            }
            continue
        }
        set statement [qa::lef::statement]
        if {$handler ne ""} {
            $handler {*}$statement
        }
    }
    qa::lef::fail $opened "$what is not closed by END $name"
}

# skips statements to a bare END
proc qa::lef::skip_to_end {what opened} {
    variable words
    variable at
    set total [llength $words]
    while {$at < $total} {
        if {[lindex $words $at] eq "END"} {
            incr at
            return
        }
        qa::lef::statement
    }
    qa::lef::fail $opened "$what is not closed by END"
}

proc qa::lef::skip_to {word what opened} {
    variable words
    variable at
    set end [lsearch -exact -start $at $words $word]
    if {$end < 0} {
        qa::lef::fail $opened "$what is not closed by $word"
    }
    set at [expr {$end + 1}]
}

# A MACRO block: a dict of line (of MACRO), end (of its END), class, site, size {w h}, origin {x y}, foreign
# {name x y}, foreign_orient (N when FOREIGN gives none), symmetry, pins and obs. What the file does not give is
# empty; a second SIZE or SITE is an error.
proc qa::lef::macro {name opened} {
    variable words
    variable at
    variable lines
    set macro [dict create line $opened end "" class "" site "" size "" origin "" foreign "" foreign_orient "" \
        symmetry "" pins [dict create] obs {}]
    set total [llength $words]
    while {$at < $total} {
        set word [lindex $words $at]
        switch -- $word {
            END {
                dict set macro end [lindex $lines $at]
                qa::lef::closes MACRO $name $opened
                return $macro
            }
            PIN {
                set line [lindex $lines $at]
                incr at
                set pin [qa::lef::name PIN]
                if {[dict exists $macro pins $pin]} {
                    qa::lef::fail $line "PIN $pin is defined twice in MACRO $name"
                }
                dict set macro pins $pin [qa::lef::pin $pin $line]
            }
            OBS {
                set line [lindex $lines $at]
                incr at
                dict set macro obs [qa::lef::geometry "OBS of $name" $line]
            }
            DENSITY {
                set line [lindex $lines $at]
                incr at
                qa::lef::skip_to_end "DENSITY of $name" $line
            }
            MACRO {
                qa::lef::fail [lindex $lines $at] "MACRO $name of line $opened is not closed by END $name before this MACRO"
            }
            default {
                lassign [qa::lef::statement] line found
                set rest [lrange $found 1 end]
                if {$word in {SIZE SITE} && [dict get $macro [string tolower $word]] ne ""} {
                    qa::lef::fail $line "MACRO $name has a second $word"
                }
                switch -- $word {
                    CLASS {
                        qa::lef::words_of $line CLASS $rest
                        dict set macro class $rest
                    }
                    SITE {
                        if {[llength $rest] < 1} {
                            qa::lef::fail $line "SITE names no site"
                        }
                        dict set macro site [lindex $rest 0]
                    }
                    SYMMETRY {
                        qa::lef::words_of $line SYMMETRY $rest
                        dict set macro symmetry $rest
                    }
                    SIZE {
                        dict set macro size [qa::lef::size $line $rest $name]
                    }
                    ORIGIN {
                        if {[llength $rest] != 2} {
                            qa::lef::fail $line "ORIGIN must be 'ORIGIN x y'"
                        }
                        qa::lef::numbers $line $rest ORIGIN
                        qa::lef::value $line ORIGIN $rest
                        dict set macro origin $rest
                    }
                    FOREIGN {
                        # A FOREIGN with no point puts the foreign cell's origin at the macro's.
                        if {[llength $rest] == 1} {
                            dict set macro foreign [list [lindex $rest 0] 0 0]
                            dict set macro foreign_orient N
                        } elseif {[llength $rest] in {3 4}} {
                            set point [lrange $rest 1 2]
                            qa::lef::numbers $line $point FOREIGN
                            qa::lef::value $line FOREIGN $point
                            set orient [expr {[llength $rest] == 4 ? [lindex $rest 3] : "N"}]
                            if {$orient ni {N S E W FN FS FE FW}} {
                                qa::lef::fail $line "FOREIGN has the orientation '$orient', which is not one of\
                                    N S E W FN FS FE FW"
                            }
                            dict set macro foreign [lrange $rest 0 2]
                            dict set macro foreign_orient $orient
                        } else {
                            qa::lef::fail $line "FOREIGN must be 'FOREIGN name \[x y \[orient\]\]'"
                        }
                    }
                }
            }
        }
    }
    qa::lef::fail $opened "MACRO $name is not closed by END $name"
}

# A PIN block: a dict of direction, use, shape, ports (the shapes of all its PORTs, as qa::lef::geometry gives
# them) and port_count.
proc qa::lef::pin {name opened} {
    variable words
    variable at
    variable lines
    set pin [dict create direction "" use "" shape "" ports {} port_count 0]
    set total [llength $words]
    while {$at < $total} {
        set word [lindex $words $at]
        switch -- $word {
            END {
                qa::lef::closes PIN $name $opened
                return $pin
            }
            PORT {
                set line [lindex $lines $at]
                incr at
                if {[lindex $words $at] eq "CLASS"} {
                    qa::lef::statement
                }
                dict set pin ports [concat [dict get $pin ports] [qa::lef::geometry "PORT of $name" $line]]
                dict incr pin port_count
            }
            default {
                lassign [qa::lef::statement] line found
                switch -- $word {
                    DIRECTION - USE - SHAPE {
                        qa::lef::words_of $line $word [lrange $found 1 end]
                        dict set pin [string tolower $word] [lrange $found 1 end]
                    }
                }
            }
        }
    }
    qa::lef::fail $opened "PIN $name is not closed by END $name"
}

# Layer geometry up to END (and the block's name, when it has one): a list of {layer kind coords}, where kind
# is rect or polygon, or path with its width as a fourth item, or via with the via's name as a fourth item and
# no layer. Coordinates are in um as written.
proc qa::lef::geometry {what opened {name ""}} {
    variable words
    variable at
    variable lines
    set shapes {}
    set layer ""
    set width ""
    set total [llength $words]
    while {$at < $total} {
        set word [lindex $words $at]
        if {$word eq "END"} {
            incr at
            if {$name ne "" && [set closing [qa::lef::name END]] ne $name} {
                qa::lef::fail [lindex $lines [expr {$at - 1}]] "$what of line $opened is not closed by END $name before this END $closing"
            }
            return $shapes
        }
        lassign [qa::lef::statement] line found
        set rest [lrange $found 1 end]
        if {[lindex $rest 0] eq "MASK"} {
            set rest [lrange $rest 2 end]
        }
        if {"ITERATE" in $rest} {
            qa::lef::fail $line "$word ITERATE is not read by this reader"
        }
        if {$word in {RECT POLYGON PATH} && $layer eq ""} {
            qa::lef::fail $line "$word before any LAYER in $what"
        }
        switch -- $word {
            LAYER {
                if {![llength $rest]} {
                    qa::lef::fail $line "LAYER names no layer"
                }
                set layer [lindex $rest 0]
                set width ""
            }
            WIDTH {
                if {[llength $rest] != 1} {
                    qa::lef::fail $line "WIDTH must be 'WIDTH w'"
                }
                qa::lef::numbers $line $rest WIDTH
                qa::lef::value $line WIDTH $rest
                set width [lindex $rest 0]
            }
            RECT {
                if {[llength $rest] != 4} {
                    qa::lef::fail $line "RECT has [llength $rest] numbers, where it needs 4"
                }
                qa::lef::numbers $line $rest RECT
                qa::lef::value $line RECT $rest
                lappend shapes [list $layer rect $rest]
            }
            POLYGON {
                if {[llength $rest] % 2 || [llength $rest] < 6} {
                    qa::lef::fail $line "POLYGON has [llength $rest] numbers, where it needs an even count of 6 or more"
                }
                qa::lef::numbers $line $rest POLYGON
                qa::lef::value $line POLYGON $rest
                lappend shapes [list $layer polygon $rest]
            }
            PATH {
                if {[llength $rest] % 2 || [llength $rest] < 2} {
                    qa::lef::fail $line "PATH has [llength $rest] numbers, where it needs an even count"
                }
                if {$width eq ""} {
                    qa::lef::fail $line "PATH with no WIDTH on its layer"
                }
                qa::lef::numbers $line $rest PATH
                qa::lef::value $line PATH $rest
                lappend shapes [list $layer path $rest $width]
            }
            VIA {
                if {[llength $rest] != 3} {
                    qa::lef::fail $line "VIA must be 'VIA x y name'"
                }
                qa::lef::numbers $line [lrange $rest 0 1] VIA
                qa::lef::value $line VIA [lrange $rest 0 1]
                lappend shapes [list "" via [lrange $rest 0 1] [lindex $rest 2]]
            }
            default {
                if {$name eq ""} {
                    qa::lef::fail $line "$word is not a geometry statement, in $what"
                }
            }
        }
    }
    qa::lef::fail $opened "$what is not closed by END"
}

# A SITE block: a dict of line, class, symmetry and size {w h}.
proc qa::lef::site {name opened} {
    variable words
    variable at
    variable lines
    set site [dict create line $opened class "" symmetry "" size ""]
    set total [llength $words]
    while {$at < $total} {
        set word [lindex $words $at]
        if {$word eq "END"} {
            qa::lef::closes SITE $name $opened
            return $site
        }
        if {$word in {MACRO SITE}} {
            qa::lef::fail [lindex $lines $at] "SITE $name of line $opened is not closed by END $name before this $word"
        }
        lassign [qa::lef::statement] line found
        set rest [lrange $found 1 end]
        switch -- $word {
            CLASS - SYMMETRY {
                qa::lef::words_of $line $word $rest
                dict set site [string tolower $word] $rest
            }
            SIZE {
                if {[dict get $site size] ne ""} {
                    qa::lef::fail $line "SITE $name has a second SIZE"
                }
                dict set site size [qa::lef::size $line $rest $name]
            }
        }
    }
    qa::lef::fail $opened "SITE $name is not closed by END $name"
}
