/* ==================================================================
   sweep5v__tt_025C_3v30.lib  sweep5v slices at tt_025C_3v30
   ================================================================== */

/* Written by python3 -m sweepflop.characterise --corners ci; change the characteriser, not this file.
   Characterised with ngspice on the netlist that signoff extract writes. */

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
    default_max_transition : 19.406;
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
        index_1 ("0.1, 0.578956, 3.3519, 19.406");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    lu_table_template ("constraint_template") {
        variable_1 : "related_pin_transition";
        index_1 ("0.1, 3.3519, 19.406");
    }
    power_lut_template ("output_energy_template") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.578956, 3.3519, 19.406");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    power_lut_template ("input_energy_template") {
        variable_1 : "input_transition_time";
        index_1 ("0.1, 0.578956, 3.3519, 19.406");
    }
    cell ("sweep5v_flop_r") {
        area : 110.592;
        cell_leakage_power : 0.0483461;
        leakage_power () {
            value : 0.0481448;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.0603152;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.0603173;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.0481445;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.0363782;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.0610015;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.0360922;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.0363754;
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
            capacitance : 0.0113558;
            rise_capacitance : 0.0113624;
            fall_capacitance : 0.0113493;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 19.406;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.578956, 3.3519, 19.406");
                    values ("-0.0115584, -0.0111128, 0.0458326, 0.440966");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.578956, 3.3519, 19.406");
                    values ("0.108331, 0.114136, 0.175401, 0.570385");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00865445;
            rise_capacitance : 0.00866169;
            fall_capacitance : 0.00864722;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.0119632");
                }
                fall_power ("scalar") {
                    values ("0.0119181");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.3519, 19.406");
                    values ("0.0201823, 0.0516919, -0.984638");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.3519, 19.406");
                    values ("0.156413, 1.96429, 10.5028");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.3519, 19.406");
                    values ("0.0151367, 0.32049, 4.12089");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.3519, 19.406");
                    values ("-0.111003, -1.93328, -10.3934");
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
                    index_1 ("0.1, 0.578956, 3.3519, 19.406");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.261331, 0.259137, 0.259857, 0.266747, 0.278081", \
                            "0.271067, 0.269604, 0.270807, 0.278181, 0.2889", \
                            "0.382351, 0.380338, 0.381571, 0.388447, 0.397325", \
                            "1.02409, 1.02042, 1.02203, 1.03475, 1.05287");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.578956, 3.3519, 19.406");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.247717, 0.246959, 0.247786, 0.249666, 0.252474", \
                            "0.260639, 0.258088, 0.258933, 0.260956, 0.263515", \
                            "0.427841, 0.415237, 0.408934, 0.407922, 0.409259", \
                            "1.282, 1.27466, 1.26617, 1.2614, 1.26216");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.578956, 3.3519, 19.406");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.55483, 0.65736, 0.85374, 1.18126, 1.50946", \
                            "0.72947, 0.83313, 1.02938, 1.35777, 1.68571", \
                            "1.5032, 1.6078, 1.8042, 2.1314, 2.4584", \
                            "4.5636, 4.6802, 4.8838, 5.2192, 5.5534");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.578956, 3.3519, 19.406");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.33468, 0.40549, 0.51548, 0.67314, 0.82198", \
                            "0.48964, 0.56096, 0.67164, 0.82962, 0.9777", \
                            "1.10492, 1.19282, 1.32074, 1.4919, 1.64451", \
                            "3.4934, 3.6285, 3.8278, 4.076, 4.2834");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.578956, 3.3519, 19.406");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.1497, 0.28024, 0.55756, 1.02951, 1.50793", \
                            "0.14899, 0.27972, 0.55718, 1.03183, 1.50807", \
                            "0.1561, 0.2842, 0.5594, 1.0346, 1.5087", \
                            "0.1936, 0.3181, 0.5825, 1.0555, 1.5327");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.578956, 3.3519, 19.406");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.10545, 0.16422, 0.27222, 0.44966, 0.63045", \
                            "0.11668, 0.17212, 0.27658, 0.45112, 0.6311", \
                            "0.19721, 0.24981, 0.34378, 0.50196, 0.66824", \
                            "0.3849, 0.4655, 0.5811, 0.7394, 0.8947");
                }
            }
        }
    }
}
