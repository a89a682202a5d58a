/* a library whose group, opened on line 2, is never closed: the brace on line 6 closes the cell */
library ("unclosed") {
    time_unit : "1ns";
    cell ("zr_nand2_1") {
        area : 7.6636;
}
