/* zr_tiehi_1 at tt_025C_1v80, a test library for the view generators: a cell with no input and no arc */
library ("test_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    default_operating_conditions : "tt_025C_1v80";
    cell ("zr_tiehi_1") {
        area : 3.2844;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("HI") {
            direction : "output";
            function : "1";
        }
    }
}
