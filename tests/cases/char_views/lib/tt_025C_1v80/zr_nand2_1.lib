/* zr_nand2_1 at tt_025C_1v80, test tables for the view generators: each value is its table's base plus 0.01 i plus 0.001 j, so every point differs */
library ("test_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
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
        /* the inputs in port order,
           then the output */
        pin ("A") {
            direction : "input";
            capacitance : 0.0011;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0012;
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
                    values("0.1, 0.101, 0.102, 0.103, 0.104", \
                           "0.11, 0.111, 0.112, 0.113, 0.114", \
                           "0.12, 0.121, 0.122, 0.123, 0.124", \
                           "0.13, 0.131, 0.132, 0.133, 0.134", \
                           "0.14, 0.141, 0.142, 0.143, 0.144");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.02, 0.05, 0.1225, 0.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.1");
                    values("0.2, 0.201, 0.202, 0.203, 0.204", \
                           "0.21, 0.211, 0.212, 0.213, 0.214", \
                           "0.22, 0.221, 0.222, 0.223, 0.224", \
                           "0.23, 0.231, 0.232, 0.233, 0.234", \
                           "0.24, 0.241, 0.242, 0.243, 0.244");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.02, 0.05, 0.1225, 0.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.1");
                    values("0.3, 0.301, 0.302, 0.303, 0.304", \
                           "0.31, 0.311, 0.312, 0.313, 0.314", \
                           "0.32, 0.321, 0.322, 0.323, 0.324", \
                           "0.33, 0.331, 0.332, 0.333, 0.334", \
                           "0.34, 0.341, 0.342, 0.343, 0.344");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.02, 0.05, 0.1225, 0.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.1");
                    values("0.4, 0.401, 0.402, 0.403, 0.404", \
                           "0.41, 0.411, 0.412, 0.413, 0.414", \
                           "0.42, 0.421, 0.422, 0.423, 0.424", \
                           "0.43, 0.431, 0.432, 0.433, 0.434", \
                           "0.44, 0.441, 0.442, 0.443, 0.444");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.02, 0.05, 0.1225, 0.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.1");
                    values("0.5, 0.501, 0.502, 0.503, 0.504", \
                           "0.51, 0.511, 0.512, 0.513, 0.514", \
                           "0.52, 0.521, 0.522, 0.523, 0.524", \
                           "0.53, 0.531, 0.532, 0.533, 0.534", \
                           "0.54, 0.541, 0.542, 0.543, 0.544");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.02, 0.05, 0.1225, 0.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.1");
                    values("0.6, 0.601, 0.602, 0.603, 0.604", \
                           "0.61, 0.611, 0.612, 0.613, 0.614", \
                           "0.62, 0.621, 0.622, 0.623, 0.624", \
                           "0.63, 0.631, 0.632, 0.633, 0.634", \
                           "0.64, 0.641, 0.642, 0.643, 0.644");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.02, 0.05, 0.1225, 0.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.1");
                    values("0.7, 0.701, 0.702, 0.703, 0.704", \
                           "0.71, 0.711, 0.712, 0.713, 0.714", \
                           "0.72, 0.721, 0.722, 0.723, 0.724", \
                           "0.73, 0.731, 0.732, 0.733, 0.734", \
                           "0.74, 0.741, 0.742, 0.743, 0.744");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.02, 0.05, 0.1225, 0.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.1");
                    values("0.8, 0.801, 0.802, 0.803, 0.804", \
                           "0.81, 0.811, 0.812, 0.813, 0.814", \
                           "0.82, 0.821, 0.822, 0.823, 0.824", \
                           "0.83, 0.831, 0.832, 0.833, 0.834", \
                           "0.84, 0.841, 0.842, 0.843, 0.844");
                }
            }
        }
    }
}
