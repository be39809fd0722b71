/* ======================================================================
   fast_data_flop.lib  a flip-flop with D's transition in its constraints
   ====================================================================== */

library ("fast_data_flop") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    lu_table_template ("delay_2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.2, 1.0");
        index_2 ("0.005, 0.1, 0.15");
    }
    lu_table_template ("constraint_2x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.2, 1.0");
        index_2 ("0.1, 0.5, 1.0");
    }
    cell ("test_flop") {
        area : 10.0;
        ff ("IQ", "IQ_N") {
            clocked_on : "!CLK_N";
            next_state : "D";
        }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pin ("CLK_N") {
            direction : "input";
            clock : "true";
            capacitance : 0.005;
            max_transition : 3.0;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.003;
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_2x3") { index_1 ("0.2, 1.0"); index_2 ("0.1, 0.5, 1.0");
                    values ("0.38, 0.41, 0.47", "0.90, 0.93, 1.01"); }
                fall_constraint ("constraint_2x3") { index_1 ("0.2, 1.0"); index_2 ("0.1, 0.5, 1.0");
                    values ("0.52, 0.57, 0.63", "0.80, 0.88, 0.97"); }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_2x3") { index_1 ("0.2, 1.0"); index_2 ("0.1, 0.5, 1.0");
                    values ("0.25, 0.23, 0.20", "0.41, 0.35, 0.30"); }
                fall_constraint ("constraint_2x3") { index_1 ("0.2, 1.0"); index_2 ("0.1, 0.5, 1.0");
                    values ("0.19, 0.11, 0.05", "0.63, 0.39, -0.21"); }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.12;
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_2x3") { index_1 ("0.2, 1.0"); index_2 ("0.005, 0.1, 0.15");
                    values ("0.701, 0.812, 1.104", "0.955, 1.067, 1.361"); }
                cell_fall ("delay_2x3") { index_1 ("0.2, 1.0"); index_2 ("0.005, 0.1, 0.15");
                    values ("0.522, 0.634, 0.915", "0.776, 0.889, 1.172"); }
                rise_transition ("delay_2x3") { index_1 ("0.2, 1.0"); index_2 ("0.005, 0.1, 0.15");
                    values ("0.10, 0.30, 0.80", "0.12, 0.32, 0.82"); }
                fall_transition ("delay_2x3") { index_1 ("0.2, 1.0"); index_2 ("0.005, 0.1, 0.15");
                    values ("0.09, 0.27, 0.75", "0.11, 0.29, 0.77"); }
            }
        }
    }
}
