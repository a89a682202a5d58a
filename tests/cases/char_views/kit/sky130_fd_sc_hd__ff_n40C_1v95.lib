/* kit-like tables of sky130_fd_sc_hd__nand2_1 at ff_n40C_1v95 for the datasheet. Every table is the pattern P = (0, 0.1, 0.8; 0.4, 0.6, 1.4; 0.9, 1.1, 1.9), rows following the slews, plus a constant c. The loads of B end at 0.006 pF. */
library ("sky130_fd_sc_hd__ff_n40C_1v95") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "ff_n40C_1v95";
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    nom_voltage : 1.9500000000;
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
                    values("2.1, 2.2, 2.9", \
                           "2.5, 2.7, 3.5", \
                           "3, 3.2, 4");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("2.2, 2.3, 3", \
                           "2.6, 2.8, 3.6", \
                           "3.1, 3.3, 4.1");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("2.3, 2.4, 3.1", \
                           "2.7, 2.9, 3.7", \
                           "3.2, 3.4, 4.2");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.004, 0.02, 0.1");
                    values("2.4, 2.5, 3.2", \
                           "2.8, 3, 3.8", \
                           "3.3, 3.5, 4.3");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.001, 0.003, 0.006");
                    values("2.5, 2.6, 3.3", \
                           "2.9, 3.1, 3.9", \
                           "3.4, 3.6, 4.4");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.001, 0.003, 0.006");
                    values("2.6, 2.7, 3.4", \
                           "3, 3.2, 4", \
                           "3.5, 3.7, 4.5");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.001, 0.003, 0.006");
                    values("2.7, 2.8, 3.5", \
                           "3.1, 3.3, 4.1", \
                           "3.6, 3.8, 4.6");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.05, 0.3, 1.0");
                    index_2("0.001, 0.003, 0.006");
                    values("2.8, 2.9, 3.6", \
                           "3.2, 3.4, 4.2", \
                           "3.7, 3.9, 4.7");
                }
            }
        }
    }
}
