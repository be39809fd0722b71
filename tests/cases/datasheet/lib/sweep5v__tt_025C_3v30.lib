/* ==================================================================
   sweep5v__tt_025C_3v30.lib  sweep5v slices at tt_025C_3v30
   ================================================================== */

/* Made-up test values for tests/test_datasheet.py in the characteriser's format. */

library ("sweep5v__tt_025C_3v30") {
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
    nom_voltage : 3.3;
    default_operating_conditions : "tt_025C_3v30";
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 4;
    operating_conditions ("tt_025C_3v30") {
        process : 1;
        temperature : 25;
        voltage : 3.3;
    }
    voltage_map ("VPWR", 3.3);
    voltage_map ("VGND", 0);
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.5, 1, 4");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    lu_table_template ("constraint_template") {
        variable_1 : "related_pin_transition";
        index_1 ("0.1, 1, 4");
    }
    power_lut_template ("output_energy_template") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.5, 1, 4");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    power_lut_template ("input_energy_template") {
        variable_1 : "input_transition_time";
        index_1 ("0.1, 0.5, 1, 4");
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
                    values ("0.3, 1, 2");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 4");
                    values ("0.6, 1, 2");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 4");
                    values ("0.15, 0, 0");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 4");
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
                    values ("3, 3.01, 3.02, 3.03, 3.04", \
                            "3.1, 3.11, 3.12, 3.13, 3.14", \
                            "3.2, 3.21, 3.22, 3.23, 3.24", \
                            "3.3, 3.31, 3.32, 3.33, 3.34");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.5, 1, 4");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("3.5, 3.51, 3.52, 3.53, 3.54", \
                            "3.6, 3.61, 3.62, 3.63, 3.64", \
                            "3.7, 3.71, 3.72, 3.73, 3.74", \
                            "3.8, 3.81, 3.82, 3.83, 3.84");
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
            capacitance : 0.00966;
            rise_capacitance : 0.00966;
            fall_capacitance : 0.00966;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 5;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.5, 1, 5");
                    values ("0.005, 0.006, 0.007, 0.008");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.5, 1, 5");
                    values ("0.005, 0.006, 0.007, 0.008");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00855;
            rise_capacitance : 0.00855;
            fall_capacitance : 0.00855;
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
                    index_1 ("0.1, 1, 5");
                    values ("0.9, 1, 2");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 5");
                    values ("0.45, 1, 2");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 5");
                    values ("-0.04, 0, 0");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 5");
                    values ("0.06, 0, 0");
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
                    index_1 ("0.1, 0.5, 1, 5");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.01, 0.011, 0.012, 0.013, 0.014", \
                            "0.011, 0.012, 0.013, 0.014, 0.015", \
                            "0.012, 0.013, 0.014, 0.015, 0.016", \
                            "0.013, 0.014, 0.015, 0.016, 0.017");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.5, 1, 5");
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
                    index_1 ("0.1, 0.5, 1, 5");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("7, 7.01, 7.02, 7.03, 7.04", \
                            "7.1, 7.11, 7.12, 7.13, 7.14", \
                            "7.2, 7.21, 7.22, 7.23, 7.24", \
                            "7.3, 7.31, 7.32, 7.33, 7.34");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.5, 1, 5");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("7.5, 7.51, 7.52, 7.53, 7.54", \
                            "7.6, 7.61, 7.62, 7.63, 7.64", \
                            "7.7, 7.71, 7.72, 7.73, 7.74", \
                            "7.8, 7.81, 7.82, 7.83, 7.84");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.5, 1, 5");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("2, 2.01, 2.02, 2.03, 2.04", \
                            "2.1, 2.11, 2.12, 2.13, 2.14", \
                            "2.2, 2.21, 2.22, 2.23, 2.24", \
                            "2.3, 2.31, 2.32, 2.33, 2.34");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.5, 1, 5");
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
