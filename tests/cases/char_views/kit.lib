/* two cells of a kit library for the datasheet's area ratio */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__conb_1") {
        area : 3.7536000000;
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536000000;
    }
}
