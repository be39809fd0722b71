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
    default_max_transition : 11.805;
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
        cell_leakage_power : 0.0483441;
        leakage_power () {
            value : 0.0481447;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.0603134;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.0603143;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.0481429;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.0363751;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.060998;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.0360914;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.0363735;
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
            capacitance : 0.0113557;
            rise_capacitance : 0.0113621;
            fall_capacitance : 0.0113492;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 19.406;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.578956, 3.3519, 19.406");
                    values ("-0.0115492, -0.0111217, 0.0459317, 0.440976");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.578956, 3.3519, 19.406");
                    values ("0.10834, 0.114091, 0.175341, 0.570396");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00864502;
            rise_capacitance : 0.00866322;
            fall_capacitance : 0.00862682;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.0119675");
                }
                fall_power ("scalar") {
                    values ("0.0117969");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.3519, 19.406");
                    values ("0.0201823, 0.0516919, -0.984639");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.3519, 19.406");
                    values ("0.161458, 1.96429, 10.5028");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.3519, 19.406");
                    values ("0.0201823, 0.32049, 4.1209");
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
                    values ("0.261315, 0.259032, 0.259837, 0.266819, 0.278068", \
                            "0.271094, 0.269675, 0.270843, 0.278122, 0.288937", \
                            "0.382326, 0.380324, 0.381554, 0.388344, 0.397303", \
                            "1.02408, 1.0204, 1.02202, 1.03474, 1.05286");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.578956, 3.3519, 19.406");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.247728, 0.24697, 0.247796, 0.249676, 0.252484", \
                            "0.260466, 0.257992, 0.258839, 0.260863, 0.263581", \
                            "0.427726, 0.41513, 0.40883, 0.407819, 0.409158", \
                            "1.28204, 1.27446, 1.26604, 1.26141, 1.26232");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.578956, 3.3519, 19.406");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.5548, 0.6574, 0.8538, 1.1816, 1.5094", \
                            "0.729532, 0.833232, 1.02943, 1.35743, 1.68553", \
                            "1.50327, 1.60787, 1.80447, 2.13147, 2.45847", \
                            "4.5635, 4.6801, 4.8838, 5.2191, 5.5533");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.578956, 3.3519, 19.406");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.334733, 0.405533, 0.515533, 0.673133, 0.822033", \
                            "0.489485, 0.560885, 0.671585, 0.829585, 0.978085", \
                            "1.10486, 1.19276, 1.32066, 1.49186, 1.64446", \
                            "3.49297, 3.62807, 3.82727, 4.07557, 4.28287");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.578956, 3.3519, 19.406");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.1496, 0.2802, 0.5576, 1.0295, 1.5073", \
                            "0.149, 0.2799, 0.5566, 1.0315, 1.5077", \
                            "0.1561, 0.2842, 0.5583, 1.0342, 1.5086", \
                            "0.1936, 0.3181, 0.5825, 1.0554, 1.5328");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.578956, 3.3519, 19.406");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.1055, 0.1643, 0.2722, 0.4496, 0.6305", \
                            "0.1166, 0.1722, 0.2766, 0.4512, 0.6311", \
                            "0.1972, 0.2498, 0.3438, 0.5019, 0.6682", \
                            "0.3849, 0.4655, 0.581, 0.7395, 0.8946");
                }
            }
        }
    }
    cell ("sweep5v_flop_i") {
        area : 110.592;
        cell_leakage_power : 0.0290559;
        leakage_power () {
            value : 0.0244822;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.0487881;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.0366744;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.024527;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.0244012;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.0487302;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.000387779;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.0244564;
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
            capacitance : 0.0103281;
            rise_capacitance : 0.0101439;
            fall_capacitance : 0.0105124;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 11.805;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.490556, 2.40645, 11.805");
                    values ("-0.0176483, -0.01871, -0.0221773, -0.0239389");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.490556, 2.40645, 11.805");
                    values ("0.038072, 0.0376166, 0.0391954, 0.0407002");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0106504;
            rise_capacitance : 0.00955912;
            fall_capacitance : 0.0117416;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.00432087");
                }
                fall_power ("scalar") {
                    values ("0.00376618");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 2.40645, 11.805");
                    values ("0.388509, 1.62792, 6.16875");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 2.40645, 11.805");
                    values ("0.196777, 1.55752, 6.96394");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 2.40645, 11.805");
                    values ("-0.0403646, 0.0527974, 4.09644");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 2.40645, 11.805");
                    values ("-0.0908203, -1.34633, -6.07236");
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
                    index_1 ("0.1, 0.490556, 2.40645, 11.805");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("1.81089, 1.97707, 2.26198, 2.67398, 3.03835", \
                            "1.80692, 1.97363, 2.25844, 2.67056, 3.03481", \
                            "1.84402, 2.00953, 2.29504, 2.70515, 3.06851", \
                            "2.24876, 2.41042, 2.69034, 3.09418, 3.44885");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.490556, 2.40645, 11.805");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.259978, 0.270529, 0.283447, 0.299655, 0.314159", \
                            "0.26381, 0.274769, 0.289335, 0.30656, 0.321521", \
                            "0.327894, 0.341293, 0.359504, 0.381856, 0.400274", \
                            "0.595661, 0.617785, 0.651462, 0.692331, 0.724254");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.490556, 2.40645, 11.805");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("9.0723, 10.406, 12.7663, 16.3028, 19.5802", \
                            "9.23633, 10.5737, 12.9326, 16.4722, 19.7488", \
                            "10.4429, 11.772, 14.134, 17.6611, 20.9329", \
                            "17.6319, 18.9404, 21.2704, 24.7611, 27.9843");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.490556, 2.40645, 11.805");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.481733, 0.565733, 0.698933, 0.891533, 1.07213", \
                            "0.626316, 0.711616, 0.846216, 1.04032, 1.22152", \
                            "1.23991, 1.35151, 1.51481, 1.73281, 1.92901", \
                            "2.8859, 3.1152, 3.4521, 3.8526, 4.1673");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.490556, 2.40645, 11.805");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("4.1467, 4.9826, 6.4912, 8.7842, 10.9229", \
                            "4.1446, 4.9835, 6.4912, 8.7841, 10.9226", \
                            "4.1398, 4.9776, 6.4895, 8.783, 10.9225", \
                            "4.1379, 4.9777, 6.4874, 8.7811, 10.9221");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.490556, 2.40645, 11.805");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.1642, 0.225, 0.3416, 0.5341, 0.7271", \
                            "0.1641, 0.2248, 0.3414, 0.5344, 0.7291", \
                            "0.2379, 0.2901, 0.3922, 0.5734, 0.7577", \
                            "0.4037, 0.4723, 0.5786, 0.7397, 0.9036");
                }
            }
        }
    }
}
