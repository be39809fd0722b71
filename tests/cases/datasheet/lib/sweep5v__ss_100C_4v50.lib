/* ==================================================================
   sweep5v__ss_100C_4v50.lib  sweep5v slices at ss_100C_4v50
   ================================================================== */

/* Made-up test values for tests/test_datasheet.py in the characteriser's format. */

library ("sweep5v__ss_100C_4v50") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 4.5;
    default_operating_conditions : "ss_100C_4v50";
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 3;
    operating_conditions ("ss_100C_4v50") {
        process : 1;
        temperature : 100;
        voltage : 4.5;
    }
    voltage_map ("VPWR", 4.5);
    voltage_map ("VGND", 0);
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.5, 1, 3");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    lu_table_template ("constraint_template") {
        variable_1 : "related_pin_transition";
        index_1 ("0.1, 1, 3");
    }
    power_lut_template ("output_energy_template") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.5, 1, 3");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    power_lut_template ("input_energy_template") {
        variable_1 : "input_transition_time";
        index_1 ("0.1, 0.5, 1, 3");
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
                    values ("0.2, 1, 2");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 3");
                    values ("0.4, 1, 2");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 3");
                    values ("0.1, 0, 0");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 3");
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
                    values ("2, 2.01, 2.02, 2.03, 2.04", \
                            "2.1, 2.11, 2.12, 2.13, 2.14", \
                            "2.2, 2.21, 2.22, 2.23, 2.24", \
                            "2.3, 2.31, 2.32, 2.33, 2.34");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.5, 1, 3");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("2.5, 2.51, 2.52, 2.53, 2.54", \
                            "2.6, 2.61, 2.62, 2.63, 2.64", \
                            "2.7, 2.71, 2.72, 2.73, 2.74", \
                            "2.8, 2.81, 2.82, 2.83, 2.84");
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
            capacitance : 0.00866;
            rise_capacitance : 0.00866;
            fall_capacitance : 0.00866;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 4;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.5, 1, 4");
                    values ("0.005, 0.006, 0.007, 0.008");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.5, 1, 4");
                    values ("0.005, 0.006, 0.007, 0.008");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00755;
            rise_capacitance : 0.00755;
            fall_capacitance : 0.00755;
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
                    index_1 ("0.1, 1, 4");
                    values ("0.6, 1, 2");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 4");
                    values ("0.3, 1, 2");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 4");
                    values ("-0.04, 0, 0");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 4");
                    values ("0.04, 0, 0");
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
                    index_1 ("0.1, 0.5, 1, 4");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.01, 0.011, 0.012, 0.013, 0.014", \
                            "0.011, 0.012, 0.013, 0.014, 0.015", \
                            "0.012, 0.013, 0.014, 0.015, 0.016", \
                            "0.013, 0.014, 0.015, 0.016, 0.017");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.5, 1, 4");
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
                    index_1 ("0.1, 0.5, 1, 4");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("6, 6.01, 6.02, 6.03, 6.04", \
                            "6.1, 6.11, 6.12, 6.13, 6.14", \
                            "6.2, 6.21, 6.22, 6.23, 6.24", \
                            "6.3, 6.31, 6.32, 6.33, 6.34");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.5, 1, 4");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("6.5, 6.51, 6.52, 6.53, 6.54", \
                            "6.6, 6.61, 6.62, 6.63, 6.64", \
                            "6.7, 6.71, 6.72, 6.73, 6.74", \
                            "6.8, 6.81, 6.82, 6.83, 6.84");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.5, 1, 4");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("2, 2.01, 2.02, 2.03, 2.04", \
                            "2.1, 2.11, 2.12, 2.13, 2.14", \
                            "2.2, 2.21, 2.22, 2.23, 2.24", \
                            "2.3, 2.31, 2.32, 2.33, 2.34");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.5, 1, 4");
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
