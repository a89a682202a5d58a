/* a library with a broken attribute on line 5 */
library ("garbled") {
    time_unit : "1ns";
    cell ("zr_nand2_1") {
        area = 7.6636;
    }
}
