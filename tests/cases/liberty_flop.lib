/* ======================================================================
   liberty_flop.lib  a falling-edge flip-flop and a buffer
   ====================================================================== */

/* Every entry differs from its neighbours, so that a wrong row, column,
   edge or constraint shows in the model. */

library ("liberty_flop") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("delay_2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.2, 1.0");
        index_2 ("0.02, 0.1, 0.3");
    }
    lu_table_template ("constraint_2") {
        variable_1 : "related_pin_transition";
        index_1 ("0.2, 1.0");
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
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.003;
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_2") { index_1 ("0.2, 1.0"); values ("0.41, 0.93"); }
                fall_constraint ("constraint_2") { index_1 ("0.2, 1.0"); values ("0.57, 0.88"); }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_2") { index_1 ("0.2, 1.0"); values ("0.23, 0.35"); }
                fall_constraint ("constraint_2") { index_1 ("0.2, 1.0"); values ("0.11, 0.39"); }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_2x3") { index_1 ("0.2, 1.0"); index_2 ("0.02, 0.1, 0.3");
                    values ("0.701, 0.812, 1.104", "0.955, 1.067, 1.361"); }
                cell_fall ("delay_2x3") { index_1 ("0.2, 1.0"); index_2 ("0.02, 0.1, 0.3");
                    values ("0.522, 0.634, 0.915", "0.776, 0.889, 1.172"); }
                rise_transition ("delay_2x3") { index_1 ("0.2, 1.0"); index_2 ("0.02, 0.1, 0.3");
                    values ("0.10, 0.30, 0.80", "0.12, 0.32, 0.82"); }
                fall_transition ("delay_2x3") { index_1 ("0.2, 1.0"); index_2 ("0.02, 0.1, 0.3");
                    values ("0.09, 0.27, 0.75", "0.11, 0.29, 0.77"); }
            }
        }
    }
    cell ("test_buffer") {
        area : 5.0;
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("Y") { direction : "output"; function : "A"; }
    }
}
