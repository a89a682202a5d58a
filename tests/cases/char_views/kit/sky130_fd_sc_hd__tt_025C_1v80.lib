/* kit-like tables of sky130_fd_sc_hd__nand2_1 at tt_025C_1v80 for the datasheet. Every table is the pattern P = (0, 0.1, 0.8; 0.4, 0.6, 1.4; 0.9, 1.1, 1.9), rows following the slews, plus a constant c. B has two timing groups, the first the slower in its rise figures and the second in its fall figures. */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    nom_voltage : 1.8000000000;
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        area : 3.7536000000;
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536000000;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("0.1, 0.2, 0.9", \
                           "0.5, 0.7, 1.5", \
                           "1, 1.2, 2");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("0.2, 0.3, 1", \
                           "0.6, 0.8, 1.6", \
                           "1.1, 1.3, 2.1");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("0.3, 0.4, 1.1", \
                           "0.7, 0.9, 1.7", \
                           "1.2, 1.4, 2.2");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("0.4, 0.5, 1.2", \
                           "0.8, 1, 1.8", \
                           "1.3, 1.5, 2.3");
                }
            }
            timing () {
                related_pin : "B";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("0.6, 0.7, 1.4", \
                           "1, 1.2, 2", \
                           "1.5, 1.7, 2.5");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("0.5, 0.6, 1.3", \
                           "0.9, 1.1, 1.9", \
                           "1.4, 1.6, 2.4");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("0.8, 0.9, 1.6", \
                           "1.2, 1.4, 2.2", \
                           "1.7, 1.9, 2.7");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("0.7, 0.8, 1.5", \
                           "1.1, 1.3, 2.1", \
                           "1.6, 1.8, 2.6");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("0.55, 0.65, 1.35", \
                           "0.95, 1.15, 1.95", \
                           "1.45, 1.65, 2.45");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("0.65, 0.75, 1.45", \
                           "1.05, 1.25, 2.05", \
                           "1.55, 1.75, 2.55");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("0.75, 0.85, 1.55", \
                           "1.15, 1.35, 2.15", \
                           "1.65, 1.85, 2.65");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("0.85, 0.95, 1.65", \
                           "1.25, 1.45, 2.25", \
                           "1.75, 1.95, 2.75");
                }
            }
        }
    }
}
