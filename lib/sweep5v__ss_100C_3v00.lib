/* ==================================================================
   sweep5v__ss_100C_3v00.lib  sweep5v slices at ss_100C_3v00
   ================================================================== */

/* Written by python3 -m sweepflop.characterise --corners ci; change the characteriser, not this file.
   Characterised with ngspice on the netlist that signoff extract writes. */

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
    default_max_transition : 22.05;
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
        index_1 ("0.1, 0.604138, 3.64983, 22.05");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    lu_table_template ("constraint_template") {
        variable_1 : "related_pin_transition";
        index_1 ("0.1, 3.64983, 22.05");
    }
    power_lut_template ("output_energy_template") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.604138, 3.64983, 22.05");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    power_lut_template ("input_energy_template") {
        variable_1 : "input_transition_time";
        index_1 ("0.1, 0.604138, 3.64983, 22.05");
    }
    cell ("sweep5v_flop_r") {
        area : 132.71;
        cell_leakage_power : 0.484017;
        leakage_power () {
            value : 0.456829;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.625457;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.627385;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.459125;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.340465;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.600444;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.419669;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.342759;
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
            capacitance : 0.0119315;
            rise_capacitance : 0.0119324;
            fall_capacitance : 0.0119306;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 22.05;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    values ("-0.00642666, -0.0093174, 0.0167749, 0.233263");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    values ("0.0903088, 0.0900716, 0.121008, 0.336511");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00736542;
            rise_capacitance : 0.00736517;
            fall_capacitance : 0.00736568;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.00717758");
                }
                fall_power ("scalar") {
                    values ("0.00715389");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("-0.0100912, 0.140702, -0.407715");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("0.196777, 2.25123, 11.946");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("0.0504558, 0.227288, 4.40332");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("-0.126139, -2.19712, -11.783");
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
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.216499, 0.214817, 0.214857, 0.220172, 0.228722", \
                            "0.216967, 0.215588, 0.215993, 0.221219, 0.229656", \
                            "0.274584, 0.27352, 0.274627, 0.278979, 0.286656", \
                            "0.635049, 0.632835, 0.634268, 0.643383, 0.656288");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.196498, 0.19679, 0.197318, 0.198443, 0.200217", \
                            "0.197423, 0.197016, 0.198007, 0.199506, 0.20129", \
                            "0.284663, 0.27752, 0.274613, 0.274739, 0.275958", \
                            "0.776261, 0.768592, 0.761825, 0.758529, 0.759775");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.81674, 0.95788, 1.22669, 1.67489, 2.12338", \
                            "0.9816, 1.12282, 1.39228, 1.83994, 2.28847", \
                            "1.8501, 1.9938, 2.264, 2.7117, 3.1586", \
                            "5.0262, 5.1854, 5.4642, 5.9219, 6.3779");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.4313, 0.52314, 0.6664, 0.87343, 1.07026", \
                            "0.5941, 0.68632, 0.83038, 1.03756, 1.23448", \
                            "1.24169, 1.35403, 1.5194, 1.74191, 1.943", \
                            "3.5885, 3.7642, 4.0184, 4.3368, 4.6014");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.21011, 0.38748, 0.7626, 1.40404, 2.05133", \
                            "0.20932, 0.3874, 0.76257, 1.40566, 2.05081", \
                            "0.2169, 0.3924, 0.7654, 1.4073, 2.0515", \
                            "0.2663, 0.4347, 0.7954, 1.4361, 2.0814");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.13971, 0.21969, 0.366, 0.60857, 0.85676", \
                            "0.14697, 0.22455, 0.36872, 0.6095, 0.85714", \
                            "0.2416, 0.31211, 0.44258, 0.66409, 0.89677", \
                            "0.4713, 0.5727, 0.7235, 0.9408, 1.1532");
                }
            }
        }
    }
}
