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
    default_max_transition : 14.779;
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
        cell_leakage_power : 0.0170782;
        leakage_power () {
            value : 0.0244818;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.0248346;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.0366475;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.000573974;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.0244195;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.024778;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.000388962;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.000501068;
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
            capacitance : 0.0106119;
            rise_capacitance : 0.0104212;
            fall_capacitance : 0.0108026;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 14.779;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.528707, 2.79531, 14.779");
                    values ("-0.0145997, -0.015724, -0.0193362, -0.0209224");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.528707, 2.79531, 14.779");
                    values ("0.034216, 0.0343359, 0.0357937, 0.0371466");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00989208;
            rise_capacitance : 0.00895047;
            fall_capacitance : 0.0108337;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.00204846");
                }
                fall_power ("scalar") {
                    values ("0.00141722");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 2.79531, 14.779");
                    values ("0.383464, 1.83933, 7.61048");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 2.79531, 14.779");
                    values ("0.156413, 1.73557, 8.24709");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 2.79531, 14.779");
                    values ("-0.0908203, -0.848922, 0.781304");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 2.79531, 14.779");
                    values ("-0.0958659, -1.55636, -7.5526");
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
                    index_1 ("0.1, 0.528707, 2.79531, 14.779");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.234864, 0.257224, 0.292751, 0.347247, 0.397728", \
                            "0.235651, 0.258036, 0.294713, 0.350403, 0.401473", \
                            "0.28486, 0.301843, 0.335186, 0.390462, 0.442197", \
                            "0.586394, 0.611359, 0.64372, 0.686896, 0.728821");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.528707, 2.79531, 14.779");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.3059, 0.35128, 0.427432, 0.549961, 0.672487", \
                            "0.310448, 0.355317, 0.43426, 0.559147, 0.682742", \
                            "0.418382, 0.460559, 0.540396, 0.668159, 0.793712", \
                            "0.911158, 0.972554, 1.08083, 1.23772, 1.38264");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.528707, 2.79531, 14.779");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("1.0897, 1.6483, 2.6802, 4.3386, 5.9709", \
                            "1.292, 1.855, 2.8957, 4.5608, 6.1966", \
                            "2.73147, 3.26867, 4.29497, 5.96067, 7.60137", \
                            "10.2778, 11.0903, 12.2833, 13.9006, 15.4917");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.528707, 2.79531, 14.779");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("1.12353, 1.64043, 2.60733, 4.19443, 5.77883", \
                            "1.27705, 1.79265, 2.77125, 4.36985, 5.96075", \
                            "2.16857, 2.67587, 3.65447, 5.26147, 6.85877", \
                            "5.51723, 6.18433, 7.39633, 9.23493, 10.9789");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.528707, 2.79531, 14.779");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.7762, 1.3059, 2.3086, 3.9275, 5.5194", \
                            "0.7758, 1.3057, 2.3075, 3.9269, 5.5198", \
                            "0.7894, 1.3085, 2.3081, 3.9265, 5.5198", \
                            "1.4832, 1.956, 2.6773, 4.0089, 5.526");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.528707, 2.79531, 14.779");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.6663, 1.2189, 2.327, 4.1658, 6.0083", \
                            "0.6683, 1.2208, 2.3311, 4.1713, 6.0141", \
                            "0.6912, 1.233, 2.3319, 4.1716, 6.0142", \
                            "0.7765, 1.3127, 2.4137, 4.25, 6.0838");
                }
            }
        }
    }
    cell ("sweep5v_flop_ii") {
        area : 110.592;
        cell_leakage_power : 0.0397847;
        leakage_power () {
            value : 0.0363873;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.0609196;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.0485266;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.0366606;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.0249316;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.0609343;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.0252943;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.0246229;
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
            capacitance : 0.0105931;
            rise_capacitance : 0.0104261;
            fall_capacitance : 0.01076;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 22.05;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    values ("-0.00599126, -0.00720899, 0.0523894, 0.502761");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    values ("0.11897, 0.126406, 0.191676, 0.645203");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0104125;
            rise_capacitance : 0.00953374;
            fall_capacitance : 0.0112913;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.00583677");
                }
                fall_power ("scalar") {
                    values ("0.00579348");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("0.297689, 2.40277, 12.9653");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("0.146322, 2.71665, 15.4524");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("-0.0908203, -0.638574, -2.854");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("-0.116048, -2.68418, -12.3538");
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
                    values ("0.356735, 0.378184, 0.414064, 0.467342, 0.522574", \
                            "0.360641, 0.381974, 0.417642, 0.471805, 0.5261", \
                            "0.447373, 0.469068, 0.505461, 0.560054, 0.613006", \
                            "0.984238, 1.00816, 1.0469, 1.10366, 1.16119");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.362529, 0.416675, 0.517525, 0.674827, 0.828063", \
                            "0.367903, 0.421682, 0.522361, 0.679954, 0.83338", \
                            "0.484779, 0.538655, 0.641397, 0.804886, 0.959422", \
                            "1.28306, 1.37188, 1.51601, 1.71575, 1.89012");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.7234, 0.8451, 1.0716, 1.4379, 1.8005", \
                            "0.898565, 1.01976, 1.24566, 1.61236, 1.97496", \
                            "1.77529, 1.90009, 2.12869, 2.49699, 2.86079", \
                            "5.5475, 5.6889, 5.933, 6.3161, 6.6899");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("1.02773, 1.27733, 1.75163, 2.51583, 3.27113", \
                            "1.20906, 1.45696, 1.93086, 2.69446, 3.45306", \
                            "2.18898, 2.44528, 2.93188, 3.71318, 4.47268", \
                            "7.0161, 7.4208, 8.0858, 9.024, 9.859");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.1719, 0.3144, 0.6067, 1.0998, 1.5922", \
                            "0.1723, 0.314, 0.6071, 1.0978, 1.5879", \
                            "0.1796, 0.3189, 0.6098, 1.0991, 1.5914", \
                            "0.2123, 0.3414, 0.6232, 1.1123, 1.6045");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.2764, 0.4545, 0.8142, 1.4063, 1.9976", \
                            "0.2772, 0.455, 0.8144, 1.4071, 1.9963", \
                            "0.2941, 0.4718, 0.8326, 1.4222, 1.9989", \
                            "0.4616, 0.6742, 1.0437, 1.5918, 2.1284");
                }
            }
        }
    }
}
