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
        area : 110.592;
        cell_leakage_power : 0.609149;
        leakage_power () {
            value : 0.583111;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.749442;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.753667;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.583109;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.466743;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.844409;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.425968;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.466744;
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
            capacitance : 0.0112399;
            rise_capacitance : 0.0112498;
            fall_capacitance : 0.0112299;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 22.05;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    values ("-0.00893394, -0.0107673, 0.0154172, 0.231867");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    values ("0.0895724, 0.0906833, 0.121882, 0.33752");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00868891;
            rise_capacitance : 0.008683;
            fall_capacitance : 0.00869482;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.0101647");
                }
                fall_power ("scalar") {
                    values ("0.0101789");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("0.0302735, 0.216465, -0.203857");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("0.222005, 2.26206, 11.783");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("0.0201823, 0.173172, 3.83252");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("-0.136231, -2.18629, -11.416");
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
                    values ("0.214417, 0.212531, 0.212624, 0.218072, 0.226927", \
                            "0.216883, 0.215386, 0.215817, 0.221349, 0.229807", \
                            "0.276016, 0.274643, 0.275599, 0.279999, 0.28774", \
                            "0.637628, 0.63497, 0.635623, 0.644583, 0.657598");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.204169, 0.204127, 0.204745, 0.205865, 0.20751", \
                            "0.205313, 0.204756, 0.205783, 0.207106, 0.208796", \
                            "0.293804, 0.285535, 0.282029, 0.2821, 0.282913", \
                            "0.790781, 0.782171, 0.77383, 0.769731, 0.77004");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.78834, 0.93263, 1.20334, 1.65362, 2.10377", \
                            "0.96299, 1.10748, 1.37857, 1.82925, 2.27874", \
                            "1.838, 1.9847, 2.2564, 2.7053, 3.1538", \
                            "5.0175, 5.1807, 5.4615, 5.9208, 6.3782");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.47041, 0.56936, 0.72138, 0.9376, 1.14113", \
                            "0.63116, 0.7294, 0.88231, 1.09879, 1.30213", \
                            "1.30386, 1.42129, 1.59509, 1.82603, 2.03462", \
                            "3.7501, 3.9316, 4.1944, 4.5212, 4.7924");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.21451, 0.39599, 0.77784, 1.43599, 2.09997", \
                            "0.21369, 0.39536, 0.77847, 1.43574, 2.09998", \
                            "0.2209, 0.4004, 0.781, 1.4387, 2.1006", \
                            "0.2701, 0.4436, 0.8113, 1.465, 2.1288");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.14992, 0.23358, 0.38604, 0.6343, 0.887", \
                            "0.15477, 0.23697, 0.38742, 0.63471, 0.88686", \
                            "0.25423, 0.3277, 0.46388, 0.69128, 0.92918", \
                            "0.4998, 0.6043, 0.7591, 0.9801, 1.1957");
                }
            }
        }
    }
}
