/* ==================================================================
   sweep5v__ss_100C_4v50.lib  sweep5v slices at ss_100C_4v50
   ================================================================== */

/* Written by python3 -m sweepflop.characterise --corners ci; change the characteriser, not this file.
   Characterised with ngspice on the netlist that signoff extract writes. */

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
    default_max_transition : 8.5;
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
        index_1 ("0.1, 0.439683, 1.93321, 8.5");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    lu_table_template ("constraint_template") {
        variable_1 : "related_pin_transition";
        index_1 ("0.1, 1.93321, 8.5");
    }
    power_lut_template ("output_energy_template") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.439683, 1.93321, 8.5");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    power_lut_template ("input_energy_template") {
        variable_1 : "input_transition_time";
        index_1 ("0.1, 0.439683, 1.93321, 8.5");
    }
    cell ("sweep5v_flop_r") {
        area : 132.71;
        cell_leakage_power : 1.10427;
        leakage_power () {
            value : 1.04394;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 1.42994;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 1.4328;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 1.04738;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.775445;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 1.3629;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.962843;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.778886;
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
            capacitance : 0.0120334;
            rise_capacitance : 0.0120386;
            fall_capacitance : 0.0120283;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 8.5;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.439683, 1.93321, 8.5");
                    values ("-0.0177607, -0.0140003, 0.0789469, 0.568678");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.439683, 1.93321, 8.5");
                    values ("0.204966, 0.216198, 0.318029, 0.812666");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00744991;
            rise_capacitance : 0.00744228;
            fall_capacitance : 0.00745755;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.0154532");
                }
                fall_power ("scalar") {
                    values ("0.015513");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1.93321, 8.5");
                    values ("-0.00504558, -0.136498, -1.0669");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1.93321, 8.5");
                    values ("0.136231, 1.02775, 4.21143");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1.93321, 8.5");
                    values ("0.0454102, 0.513876, 4.09913");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1.93321, 8.5");
                    values ("-0.0908204, -0.963518, -4.11785");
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
                    index_1 ("0.1, 0.439683, 1.93321, 8.5");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.547161, 0.539933, 0.540147, 0.55658, 0.583334", \
                            "0.559338, 0.552968, 0.554119, 0.571711, 0.598914", \
                            "0.752574, 0.745721, 0.745591, 0.759668, 0.783746", \
                            "1.61163, 1.60118, 1.60164, 1.62579, 1.66224");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.439683, 1.93321, 8.5");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.470207, 0.461981, 0.46186, 0.469128, 0.480114", \
                            "0.50906, 0.497323, 0.495781, 0.50197, 0.512378", \
                            "0.816079, 0.790222, 0.773616, 0.769923, 0.774495", \
                            "1.97107, 1.95751, 1.94254, 1.93693, 1.94127");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.439683, 1.93321, 8.5");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.51656, 0.60806, 0.78432, 1.08165, 1.38083", \
                            "0.62823, 0.72014, 0.89711, 1.19498, 1.49412", \
                            "1.09803, 1.19037, 1.36662, 1.66272, 1.96041", \
                            "2.5134, 2.6102, 2.7906, 3.0923, 3.3948");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.439683, 1.93321, 8.5");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.28908, 0.35571, 0.46316, 0.62219, 0.77508", \
                            "0.39248, 0.45919, 0.56693, 0.72573, 0.87834", \
                            "0.74145, 0.81859, 0.93661, 1.10227, 1.25616", \
                            "1.73774, 1.84848, 2.01399, 2.22936, 2.4163");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.439683, 1.93321, 8.5");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.14565, 0.26835, 0.52498, 0.96521, 1.40707", \
                            "0.14484, 0.26791, 0.52384, 0.96354, 1.40568", \
                            "0.14866, 0.27124, 0.52625, 0.96623, 1.40749", \
                            "0.1741, 0.2925, 0.5474, 0.9855, 1.4329");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.439683, 1.93321, 8.5");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.104, 0.16207, 0.27342, 0.46052, 0.6523", \
                            "0.11439, 0.16869, 0.2771, 0.4617, 0.65303", \
                            "0.17617, 0.22713, 0.32419, 0.49491, 0.67565", \
                            "0.31074, 0.37881, 0.48491, 0.64993, 0.81865");
                }
            }
        }
    }
}
