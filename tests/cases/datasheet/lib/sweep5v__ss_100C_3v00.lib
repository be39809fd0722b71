/* ==================================================================
   sweep5v__ss_100C_3v00.lib  sweep5v slices at ss_100C_3v00
   ================================================================== */

/* Made-up test values for tests/test_datasheet.py in the characteriser's format. */

library ("sweep5v__ss_100C_3v00") {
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
    nom_voltage : 3;
    default_operating_conditions : "ss_100C_3v00";
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 5;
    operating_conditions ("ss_100C_3v00") {
        process : 1;
        temperature : 100;
        voltage : 3;
    }
    voltage_map ("VPWR", 3);
    voltage_map ("VGND", 0);
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.5, 1, 5");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    lu_table_template ("constraint_template") {
        variable_1 : "related_pin_transition";
        index_1 ("0.1, 1, 5");
    }
    power_lut_template ("output_energy_template") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.5, 1, 5");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    power_lut_template ("input_energy_template") {
        variable_1 : "input_transition_time";
        index_1 ("0.1, 0.5, 1, 5");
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
                    values ("0.4, 1, 2");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 5");
                    values ("0.8, 1, 2");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 5");
                    values ("0.2, 0, 0");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 5");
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
                    values ("4, 4.01, 4.02, 4.03, 4.04", \
                            "4.1, 4.11, 4.12, 4.13, 4.14", \
                            "4.2, 4.21, 4.22, 4.23, 4.24", \
                            "4.3, 4.31, 4.32, 4.33, 4.34");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.5, 1, 5");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("4.5, 4.51, 4.52, 4.53, 4.54", \
                            "4.6, 4.61, 4.62, 4.63, 4.64", \
                            "4.7, 4.71, 4.72, 4.73, 4.74", \
                            "4.8, 4.81, 4.82, 4.83, 4.84");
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
            capacitance : 0.01066;
            rise_capacitance : 0.01066;
            fall_capacitance : 0.01066;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 6;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.5, 1, 6");
                    values ("0.005, 0.006, 0.007, 0.008");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.5, 1, 6");
                    values ("0.005, 0.006, 0.007, 0.008");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00955;
            rise_capacitance : 0.00955;
            fall_capacitance : 0.00955;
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
                    index_1 ("0.1, 1, 6");
                    values ("1.2, 1, 2");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 6");
                    values ("0.6, 1, 2");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 6");
                    values ("-0.04, 0, 0");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1, 6");
                    values ("0.08, 0, 0");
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
                    index_1 ("0.1, 0.5, 1, 6");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.01, 0.011, 0.012, 0.013, 0.014", \
                            "0.011, 0.012, 0.013, 0.014, 0.015", \
                            "0.012, 0.013, 0.014, 0.015, 0.016", \
                            "0.013, 0.014, 0.015, 0.016, 0.017");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.5, 1, 6");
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
                    index_1 ("0.1, 0.5, 1, 6");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("8, 8.01, 8.02, 8.03, 8.04", \
                            "8.1, 8.11, 8.12, 8.13, 8.14", \
                            "8.2, 8.21, 8.22, 8.23, 8.24", \
                            "8.3, 8.31, 8.32, 8.33, 8.34");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.5, 1, 6");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("8.5, 8.51, 8.52, 8.53, 8.54", \
                            "8.6, 8.61, 8.62, 8.63, 8.64", \
                            "8.7, 8.71, 8.72, 8.73, 8.74", \
                            "8.8, 8.81, 8.82, 8.83, 8.84");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.5, 1, 6");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("2, 2.01, 2.02, 2.03, 2.04", \
                            "2.1, 2.11, 2.12, 2.13, 2.14", \
                            "2.2, 2.21, 2.22, 2.23, 2.24", \
                            "2.3, 2.31, 2.32, 2.33, 2.34");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.5, 1, 6");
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
