/* zr_nand2_1 at ff_n40C_1v95, test tables for the view generators: each value is its table's base plus 0.01 i plus 0.001 j, so every point differs */
library ("test_ff_n40C_1v95") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    nom_voltage : 1.95;
    default_operating_conditions : "ff_n40C_1v95";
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
            capacitance : 0.0031;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0032;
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
                    values("2.1, 2.101, 2.102, 2.103, 2.104", \
                           "2.11, 2.111, 2.112, 2.113, 2.114", \
                           "2.12, 2.121, 2.122, 2.123, 2.124", \
                           "2.13, 2.131, 2.132, 2.133, 2.134", \
                           "2.14, 2.141, 2.142, 2.143, 2.144");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.02, 0.05, 0.1225, 0.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.1");
                    values("2.2, 2.201, 2.202, 2.203, 2.204", \
                           "2.21, 2.211, 2.212, 2.213, 2.214", \
                           "2.22, 2.221, 2.222, 2.223, 2.224", \
                           "2.23, 2.231, 2.232, 2.233, 2.234", \
                           "2.24, 2.241, 2.242, 2.243, 2.244");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.02, 0.05, 0.1225, 0.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.1");
                    values("2.3, 2.301, 2.302, 2.303, 2.304", \
                           "2.31, 2.311, 2.312, 2.313, 2.314", \
                           "2.32, 2.321, 2.322, 2.323, 2.324", \
                           "2.33, 2.331, 2.332, 2.333, 2.334", \
                           "2.34, 2.341, 2.342, 2.343, 2.344");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.02, 0.05, 0.1225, 0.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.1");
                    values("2.4, 2.401, 2.402, 2.403, 2.404", \
                           "2.41, 2.411, 2.412, 2.413, 2.414", \
                           "2.42, 2.421, 2.422, 2.423, 2.424", \
                           "2.43, 2.431, 2.432, 2.433, 2.434", \
                           "2.44, 2.441, 2.442, 2.443, 2.444");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.02, 0.05, 0.1225, 0.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.1");
                    values("2.5, 2.501, 2.502, 2.503, 2.504", \
                           "2.51, 2.511, 2.512, 2.513, 2.514", \
                           "2.52, 2.521, 2.522, 2.523, 2.524", \
                           "2.53, 2.531, 2.532, 2.533, 2.534", \
                           "2.54, 2.541, 2.542, 2.543, 2.544");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.02, 0.05, 0.1225, 0.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.1");
                    values("2.6, 2.601, 2.602, 2.603, 2.604", \
                           "2.61, 2.611, 2.612, 2.613, 2.614", \
                           "2.62, 2.621, 2.622, 2.623, 2.624", \
                           "2.63, 2.631, 2.632, 2.633, 2.634", \
                           "2.64, 2.641, 2.642, 2.643, 2.644");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.02, 0.05, 0.1225, 0.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.1");
                    values("2.7, 2.701, 2.702, 2.703, 2.704", \
                           "2.71, 2.711, 2.712, 2.713, 2.714", \
                           "2.72, 2.721, 2.722, 2.723, 2.724", \
                           "2.73, 2.731, 2.732, 2.733, 2.734", \
                           "2.74, 2.741, 2.742, 2.743, 2.744");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.02, 0.05, 0.1225, 0.2");
                    index_2("0.001, 0.002, 0.005, 0.01, 0.1");
                    values("2.8, 2.801, 2.802, 2.803, 2.804", \
                           "2.81, 2.811, 2.812, 2.813, 2.814", \
                           "2.82, 2.821, 2.822, 2.823, 2.824", \
                           "2.83, 2.831, 2.832, 2.833, 2.834", \
                           "2.84, 2.841, 2.842, 2.843, 2.844");
                }
            }
        }
    }
}
