/* ==================================================================
   sweep5v__tt_025C_5v00.lib  sweep5v slices at tt_025C_5v00
   ================================================================== */

/* Written by python3 -m sweepflop.characterise --corners ci; change the characteriser, not this file.
   Characterised with ngspice on the netlist that signoff extract writes. */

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
    default_max_transition : 6.517;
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
        index_1 ("0.1, 0.402423, 1.61944, 6.517");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    lu_table_template ("constraint_template") {
        variable_1 : "related_pin_transition";
        index_1 ("0.1, 1.61944, 6.517");
    }
    power_lut_template ("output_energy_template") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.402423, 1.61944, 6.517");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    power_lut_template ("input_energy_template") {
        variable_1 : "input_transition_time";
        index_1 ("0.1, 0.402423, 1.61944, 6.517");
    }
    cell ("sweep5v_flop_r") {
        area : 132.71;
        cell_leakage_power : 0.0974967;
        leakage_power () {
            value : 0.0970432;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.129072;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.128174;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.097042;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.0663698;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.098223;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.0976793;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.0663708;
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
            capacitance : 0.0121481;
            rise_capacitance : 0.0121491;
            fall_capacitance : 0.0121472;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 6.517;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.402423, 1.61944, 6.517");
                    values ("-0.0234918, -0.0059281, 0.153084, 0.873928");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.402423, 1.61944, 6.517");
                    values ("0.254152, 0.282922, 0.452246, 1.17976");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00741444;
            rise_capacitance : 0.00741197;
            fall_capacitance : 0.0074169;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.0184442");
                }
                fall_power ("scalar") {
                    values ("0.0183901");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1.61944, 6.517");
                    values ("-0.00504558, -0.187966, -1.0843");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1.61944, 6.517");
                    values ("0.105957, 0.804493, 3.0825");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1.61944, 6.517");
                    values ("0.035319, 0.548859, 3.50073");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1.61944, 6.517");
                    values ("-0.0756836, -0.759381, -3.00505");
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
                    index_1 ("0.1, 0.402423, 1.61944, 6.517");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.696277, 0.688368, 0.69028, 0.715768, 0.752222", \
                            "0.736221, 0.728663, 0.731978, 0.758731, 0.794769", \
                            "1.05893, 1.05038, 1.05159, 1.07094, 1.10275", \
                            "2.31627, 2.30395, 2.30713, 2.34206, 2.39057");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.402423, 1.61944, 6.517");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.589256, 0.577082, 0.57833, 0.591281, 0.60932", \
                            "0.678554, 0.659024, 0.655824, 0.66601, 0.682728", \
                            "1.16263, 1.12768, 1.10498, 1.10069, 1.10895", \
                            "2.80893, 2.79601, 2.77937, 2.77659, 2.78618");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.402423, 1.61944, 6.517");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.3827, 0.45153, 0.58641, 0.81566, 1.04731", \
                            "0.48979, 0.5587, 0.69418, 0.92399, 1.15553", \
                            "0.88251, 0.9515, 1.08571, 1.31341, 1.54316", \
                            "2.0299, 2.1011, 2.2378, 2.4688, 2.701");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.402423, 1.61944, 6.517");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.22154, 0.27271, 0.35628, 0.48135, 0.60241", \
                            "0.31506, 0.36671, 0.45041, 0.57505, 0.6957", \
                            "0.6111, 0.67091, 0.76292, 0.89297, 1.01451", \
                            "1.43771, 1.5225, 1.64867, 1.8144, 1.96035");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.402423, 1.61944, 6.517");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.10845, 0.2029, 0.40101, 0.73822, 1.08038", \
                            "0.10827, 0.20276, 0.40068, 0.73865, 1.08064", \
                            "0.11151, 0.20536, 0.40306, 0.74077, 1.08136", \
                            "0.1292, 0.2199, 0.4163, 0.7562, 1.098");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.402423, 1.61944, 6.517");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.07873, 0.12295, 0.20882, 0.35401, 0.50308", \
                            "0.08971, 0.13087, 0.21305, 0.35549, 0.50388", \
                            "0.14003, 0.17888, 0.25246, 0.38289, 0.52262", \
                            "0.24095, 0.29473, 0.37614, 0.50258, 0.63306");
                }
            }
        }
    }
}
