/* kit-like tables of sky130_fd_sc_hd__nand2_1 at ss_100C_1v60 for the datasheet. Every table is the pattern P = (0, 0.1, 0.8; 0.4, 0.6, 1.4; 0.9, 1.1, 1.9), rows following the slews, plus a constant c. B has the two timing groups of tt_025C_1v80 plus 1, in the other order. */
library ("sky130_fd_sc_hd__ss_100C_1v60") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "ss_100C_1v60";
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    nom_voltage : 1.6000000000;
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
                    values("1.1, 1.2, 1.9", \
                           "1.5, 1.7, 2.5", \
                           "2, 2.2, 3");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("1.2, 1.3, 2", \
                           "1.6, 1.8, 2.6", \
                           "2.1, 2.3, 3.1");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("1.3, 1.4, 2.1", \
                           "1.7, 1.9, 2.7", \
                           "2.2, 2.4, 3.2");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("1.4, 1.5, 2.2", \
                           "1.8, 2, 2.8", \
                           "2.3, 2.5, 3.3");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("1.55, 1.65, 2.35", \
                           "1.95, 2.15, 2.95", \
                           "2.45, 2.65, 3.45");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("1.65, 1.75, 2.45", \
                           "2.05, 2.25, 3.05", \
                           "2.55, 2.75, 3.55");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("1.75, 1.85, 2.55", \
                           "2.15, 2.35, 3.15", \
                           "2.65, 2.85, 3.65");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("1.85, 1.95, 2.65", \
                           "2.25, 2.45, 3.25", \
                           "2.75, 2.95, 3.75");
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
                    values("1.6, 1.7, 2.4", \
                           "2, 2.2, 3", \
                           "2.5, 2.7, 3.5");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("1.5, 1.6, 2.3", \
                           "1.9, 2.1, 2.9", \
                           "2.4, 2.6, 3.4");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("1.8, 1.9, 2.6", \
                           "2.2, 2.4, 3.2", \
                           "2.7, 2.9, 3.7");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("1.7, 1.8, 2.5", \
                           "2.1, 2.3, 3.1", \
                           "2.6, 2.8, 3.6");
                }
            }
        }
    }
}
