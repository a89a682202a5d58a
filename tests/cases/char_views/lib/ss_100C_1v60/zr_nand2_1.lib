/* zr_nand2_1 at ss_100C_1v60, test tables for the view generators: each value is its table's base plus 0.01 i plus 0.001 j, so every point differs */
library ("test_ss_100C_1v60") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    nom_voltage : 1.6;
    default_operating_conditions : "ss_100C_1v60";
    lu_table_template ("delay_5x5") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
    }
    cell ("zr_nand2_1") {
        area : 7.6636;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0022;
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B))";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.02, 0.05, 0.1225, 0.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.1");
                    values("1.1, 1.101, 1.102, 1.103, 1.104", \
                           "1.11, 1.111, 1.112, 1.113, 1.114", \
                           "1.12, 1.121, 1.122, 1.123, 1.124", \
                           "1.13, 1.131, 1.132, 1.133, 1.134", \
                           "1.14, 1.141, 1.142, 1.143, 1.144");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.02, 0.05, 0.1225, 0.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.1");
                    values("1.2, 1.201, 1.202, 1.203, 1.204", \
                           "1.21, 1.211, 1.212, 1.213, 1.214", \
                           "1.22, 1.221, 1.222, 1.223, 1.224", \
                           "1.23, 1.231, 1.232, 1.233, 1.234", \
                           "1.24, 1.241, 1.242, 1.243, 1.244");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.02, 0.05, 0.1225, 0.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.1");
                    values("1.3, 1.301, 1.302, 1.303, 1.304", \
                           "1.31, 1.311, 1.312, 1.313, 1.314", \
                           "1.32, 1.321, 1.322, 1.323, 1.324", \
                           "1.33, 1.331, 1.332, 1.333, 1.334", \
                           "1.34, 1.341, 1.342, 1.343, 1.344");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.02, 0.05, 0.1225, 0.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.1");
                    values("1.4, 1.401, 1.402, 1.403, 1.404", \
                           "1.41, 1.411, 1.412, 1.413, 1.414", \
                           "1.42, 1.421, 1.422, 1.423, 1.424", \
                           "1.43, 1.431, 1.432, 1.433, 1.434", \
                           "1.44, 1.441, 1.442, 1.443, 1.444");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.02, 0.05, 0.1225, 0.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.1");
                    values("1.5, 1.501, 1.502, 1.503, 1.504", \
                           "1.51, 1.511, 1.512, 1.513, 1.514", \
                           "1.52, 1.521, 1.522, 1.523, 1.524", \
                           "1.53, 1.531, 1.532, 1.533, 1.534", \
                           "1.54, 1.541, 1.542, 1.543, 1.544");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.02, 0.05, 0.1225, 0.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.1");
                    values("1.6, 1.601, 1.602, 1.603, 1.604", \
                           "1.61, 1.611, 1.612, 1.613, 1.614", \
                           "1.62, 1.621, 1.622, 1.623, 1.624", \
                           "1.63, 1.631, 1.632, 1.633, 1.634", \
                           "1.64, 1.641, 1.642, 1.643, 1.644");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.02, 0.05, 0.1225, 0.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.1");
                    values("1.7, 1.701, 1.702, 1.703, 1.704", \
                           "1.71, 1.711, 1.712, 1.713, 1.714", \
                           "1.72, 1.721, 1.722, 1.723, 1.724", \
                           "1.73, 1.731, 1.732, 1.733, 1.734", \
                           "1.74, 1.741, 1.742, 1.743, 1.744");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.02, 0.05, 0.1225, 0.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.1");
                    values("1.8, 1.801, 1.802, 1.803, 1.804", \
                           "1.81, 1.811, 1.812, 1.813, 1.814", \
                           "1.82, 1.821, 1.822, 1.823, 1.824", \
                           "1.83, 1.831, 1.832, 1.833, 1.834", \
                           "1.84, 1.841, 1.842, 1.843, 1.844");
                }
            }
        }
    }
}
