nominal {
    family gate_lines
    about "the nominal base: 6 sites, 4 pairs at a 0.46 um contacted pitch, met1 lines on the site centres over the gates"
    spec {sites 6 pitch 0.46 line_width 0.29 gates {0.69 1.15 1.61 2.07} lines {0.23 2.53} stubs 0}
}
strip7 {
    family base
    about "7 sites, 4 pairs in one strip at 0.46 um, the columns on site centres under met1 lines"
    spec {sites 7 gates {0.92 1.38 1.84 2.30} islands {{1 2 3 4}} lines {0.23 2.99}}
}
strip7wide {
    family base
    about "7 sites, 3 pairs in one strip at 0.69 um, the columns under met1 lines"
    spec {sites 7 pitch 0.69 gates {0.69 1.38 2.07} islands {{1 2 3}} lines {2.875} risers 1}
}
islands6 {
    family base
    about "6 sites, a lone pair beside a strip of two pairs, all at 0.46 um"
    spec {sites 6 pitch 0.46 gates {0.64 1.67 2.13} islands {{1} {2 3}} island_pitches {0.46 0.46} risers 1}
}
islands7 {
    family base
    about "7 sites, a lone pair beside a strip of two pairs, all at 0.69 um (the three-pair base built first)"
    spec {sites 7 pitch 0.69 gates {0.635 1.895 2.585} islands {{1} {2 3}} island_pitches {0.69 0.69} risers 1}
}
strip6wide {
    family base
    about "6 sites, 3 pairs in one strip at 0.69 um, the columns under met1 lines"
    spec {sites 6 pitch 0.69 gates {0.635 1.325 2.015} islands {{1 2 3}} risers 1}
}
islands7narrow {
    family base
    about "7 sites, two strips of two pairs, all at 0.46 um"
    spec {sites 7 pitch 0.46 gates {0.60 1.06 2.10 2.56} islands {{1 2} {3 4}} island_pitches {0.46 0.46} risers 1}
}
lone3 {
    family base
    about "9 sites, a lone pair beside a strip of three pairs, all at 0.69 um"
    spec {sites 9 pitch 0.69 gates {0.69 2.07 2.76 3.45} islands {{1} {2 3 4}} island_pitches {0.69 0.69} risers 1}
}
three_lone {
    family base
    about "9 sites, a strip of three pairs beside a lone pair, all at 0.69 um"
    spec {sites 9 pitch 0.69 gates {0.69 1.38 2.07 3.45} islands {{1 2 3} {4}} island_pitches {0.69 0.69} risers 1}
}
twin2 {
    family base
    about "9 sites, two strips of two pairs, all at 0.69 um"
    spec {sites 9 pitch 0.69 gates {0.69 1.38 2.76 3.45} islands {{1 2} {3 4}} island_pitches {0.69 0.69} risers 1}
}
strip4 {
    family base
    about "9 sites, 4 pairs in one strip at 0.69 um with a sixth line beside it"
    spec {sites 9 pitch 0.69 gates {0.69 1.38 2.07 2.76} islands {{1 2 3 4}} lines {3.795} risers 1}
}
lone3mixed8 {
    family base
    about "8 sites, a lone pair at 0.46 um beside a strip of three pairs at 0.69 um"
    spec {sites 8 pitch 0.69 gates {0.52 1.66 2.35 3.04} islands {{1} {2 3 4}} island_pitches {0.46 0.69} risers 1}
}
three_lone_mixed8 {
    family base
    about "8 sites, a strip of three pairs at 0.69 um beside a lone pair at 0.46 um"
    spec {sites 8 pitch 0.69 gates {0.64 1.33 2.02 3.16} islands {{1 2 3} {4}} island_pitches {0.69 0.46} risers 1}
}
lone3mixed8b {
    family base
    about "8 sites, a lone pair at 0.50 um beside a strip of three pairs at 0.68 um"
    spec {sites 8 pitch 0.68 gates {0.535 1.695 2.375 3.055} islands {{1} {2 3 4}} island_pitches {0.50 0.68} risers 1}
}
lone3mixed8parts {
    family base
    about "as lone3mixed8, with each line in four parts (N contact, level 1, level 2, P contact) that join by option"
    spec {sites 8 pitch 0.69 gates {0.52 1.66 2.35 3.04} islands {{1} {2 3 4}} island_pitches {0.46 0.69} risers 1 parts 4}
}
lone3mixed8levels {
    family base
    about "as lone3mixed8, with li1 level 2 at 1.385 to 1.555 um, 0.14 um higher"
    spec {sites 8 pitch 0.69 gates {0.52 1.66 2.35 3.04} islands {{1} {2 3 4}} island_pitches {0.46 0.69} risers 1 levels {1 {0.825 0.995} 2 {1.385 1.555}}}
}
lone3mixed8wide {
    family base
    about "as lone3mixed8, with met1 lines 0.30 um wide"
    spec {sites 8 pitch 0.69 gates {0.52 1.66 2.35 3.04} islands {{1} {2 3 4}} island_pitches {0.46 0.69} risers 1 line_width 0.30}
}
