/* ==================================================================
   sweep5v__tt_025C_5v00.lib  sweep5v slices at tt_025C_5v00
   ================================================================== */

/* Made-up test values for tests/test_datasheet.py in the characteriser's format. */

library ("sweep5v__tt_025C_5v00") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 5;
    default_operating_conditions : "tt_025C_5v00";
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 2;
    operating_conditions ("tt_025C_5v00") {
        process : 1;
        temperature : 25;
        voltage : 5;
    }
    voltage_map ("VPWR", 5);
    voltage_map ("VGND", 0);
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.5, 1, 2");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    lu_table_template ("constraint_template") {
        variable_1 : "related_pin_transition";
        index_1 ("0.1, 1, 2");
    }
    power_lut_template ("output_energy_template") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.5, 1, 2");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    power_lut_template ("input_energy_template") {
        variable_1 : "input_transition_time";
        index_1 ("0.1, 0.5, 1, 2");
    }
    cell ("sweep5v_flop_r") {
        area : 123.45;
        cell_leakage_power : 0.001;
        leakage_power () {
            value : 0.001;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.001;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.001;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.001;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.001;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.001;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.001;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.001;
            when : "CLK_N&D&Q";
        }
        ff ("IQ", "IQ_N") {
            clocked_on : "!CLK_N";
            next_state : "D";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pin ("CLK_N") {
            direction : "input";
            clock : "true";
            capacitance : 0.00666;
            rise_capacitance : 0.00666;
            fall_capacitance : 0.00666;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 2;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.5, 1, 2");
                    values ("0.005, 0.006, 0.007, 0.008");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.5, 1, 2");
                    values ("0.005, 0.006, 0.007, 0.008");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00555;
            rise_capacitance : 0.00555;
            fall_capacitance : 0.00555;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("0.003");
                }
                fall_power ("scalar") {
                    values ("0.003");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 2");
                    values ("0.1, 1, 2");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 2");
                    values ("0.2, 1, 2");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 2");
                    values ("0.05, 0, 0");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 2");
                    values ("-0.05, 0, 0");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.15;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "CLK_N";
                rise_power ("output_energy_template") {
                    index_1 ("0.1, 0.5, 1, 2");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.01, 0.011, 0.012, 0.013, 0.014", \
                            "0.011, 0.012, 0.013, 0.014, 0.015", \
                            "0.012, 0.013, 0.014, 0.015, 0.016", \
                            "0.013, 0.014, 0.015, 0.016, 0.017");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.5, 1, 2");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.01, 0.011, 0.012, 0.013, 0.014", \
                            "0.011, 0.012, 0.013, 0.014, 0.015", \
                            "0.012, 0.013, 0.014, 0.015, 0.016", \
                            "0.013, 0.014, 0.015, 0.016, 0.017");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.5, 1, 2");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("1, 1.01, 1.02, 1.03, 1.04", \
                            "1.1, 1.11, 1.12, 1.13, 1.14", \
                            "1.2, 1.21, 1.22, 1.23, 1.24", \
                            "1.3, 1.31, 1.32, 1.33, 1.34");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.5, 1, 2");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("1.5, 1.51, 1.52, 1.53, 1.54", \
                            "1.6, 1.61, 1.62, 1.63, 1.64", \
                            "1.7, 1.71, 1.72, 1.73, 1.74", \
                            "1.8, 1.81, 1.82, 1.83, 1.84");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.5, 1, 2");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("2, 2.01, 2.02, 2.03, 2.04", \
                            "2.1, 2.11, 2.12, 2.13, 2.14", \
                            "2.2, 2.21, 2.22, 2.23, 2.24", \
                            "2.3, 2.31, 2.32, 2.33, 2.34");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.5, 1, 2");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("2, 2.01, 2.02, 2.03, 2.04", \
                            "2.1, 2.11, 2.12, 2.13, 2.14", \
                            "2.2, 2.21, 2.22, 2.23, 2.24", \
                            "2.3, 2.31, 2.32, 2.33, 2.34");
                }
            }
        }
    }
    cell ("sweep5v_flop_i") {
        area : 123.45;
        cell_leakage_power : 0.001;
        leakage_power () {
            value : 0.001;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.001;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.001;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.001;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.001;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.001;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.001;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.001;
            when : "CLK_N&D&Q";
        }
        ff ("IQ", "IQ_N") {
            clocked_on : "!CLK_N";
            next_state : "D";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pin ("CLK_N") {
            direction : "input";
            clock : "true";
            capacitance : 0.00766;
            rise_capacitance : 0.00766;
            fall_capacitance : 0.00766;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 3;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.5, 1, 3");
                    values ("0.005, 0.006, 0.007, 0.008");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.5, 1, 3");
                    values ("0.005, 0.006, 0.007, 0.008");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00655;
            rise_capacitance : 0.00655;
            fall_capacitance : 0.00655;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("0.003");
                }
                fall_power ("scalar") {
                    values ("0.003");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 3");
                    values ("0.3, 1, 2");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 3");
                    values ("0.15, 1, 2");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 3");
                    values ("-0.04, 0, 0");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 3");
                    values ("0.02, 0, 0");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.15;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "CLK_N";
                rise_power ("output_energy_template") {
                    index_1 ("0.1, 0.5, 1, 3");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.01, 0.011, 0.012, 0.013, 0.014", \
                            "0.011, 0.012, 0.013, 0.014, 0.015", \
                            "0.012, 0.013, 0.014, 0.015, 0.016", \
                            "0.013, 0.014, 0.015, 0.016, 0.017");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.5, 1, 3");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.01, 0.011, 0.012, 0.013, 0.014", \
                            "0.011, 0.012, 0.013, 0.014, 0.015", \
                            "0.012, 0.013, 0.014, 0.015, 0.016", \
                            "0.013, 0.014, 0.015, 0.016, 0.017");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.5, 1, 3");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("5, 5.01, 5.02, 5.03, 5.04", \
                            "5.1, 5.11, 5.12, 5.13, 5.14", \
                            "5.2, 5.21, 5.22, 5.23, 5.24", \
                            "5.3, 5.31, 5.32, 5.33, 5.34");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.5, 1, 3");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("5.5, 5.51, 5.52, 5.53, 5.54", \
                            "5.6, 5.61, 5.62, 5.63, 5.64", \
                            "5.7, 5.71, 5.72, 5.73, 5.74", \
                            "5.8, 5.81, 5.82, 5.83, 5.84");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.5, 1, 3");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("2, 2.01, 2.02, 2.03, 2.04", \
                            "2.1, 2.11, 2.12, 2.13, 2.14", \
                            "2.2, 2.21, 2.22, 2.23, 2.24", \
                            "2.3, 2.31, 2.32, 2.33, 2.34");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.5, 1, 3");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("2, 2.01, 2.02, 2.03, 2.04", \
                            "2.1, 2.11, 2.12, 2.13, 2.14", \
                            "2.2, 2.21, 2.22, 2.23, 2.24", \
                            "2.3, 2.31, 2.32, 2.33, 2.34");
                }
            }
        }
    }
}
