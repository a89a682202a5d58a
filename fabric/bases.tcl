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
    chosen 1
    about "7 sites, a lone pair beside a strip of two pairs, all at 0.69 um"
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
