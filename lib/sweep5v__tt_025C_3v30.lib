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
    default_max_transition : 4.204;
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
        index_1 ("0.1, 0.547726, 3.00004, 16.432");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    lu_table_template ("constraint_template") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.1, 3.00004, 16.432");
        index_2 ("0.1, 3.00004, 16.432");
    }
    power_lut_template ("output_energy_template") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.547726, 3.00004, 16.432");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    power_lut_template ("input_energy_template") {
        variable_1 : "input_transition_time";
        index_1 ("0.1, 0.547726, 3.00004, 16.432");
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
            max_transition : 16.432;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.547726, 3.00004, 16.432");
                    values ("-0.0115492, -0.0113925, 0.0378619, 0.366506");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.547726, 3.00004, 16.432");
                    values ("0.10834, 0.113374, 0.167197, 0.495988");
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
                    index_1 ("0.1, 3.00004, 16.432");
                    index_2 ("0.1, 3.00004, 16.432");
                    values ("0.0201823, 0.0222169, -1.46693", \
                            "-0.562828, 0.0585941, -0.724383", \
                            "-2.78716, -1.61434, -0.727435");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.00004, 16.432");
                    index_2 ("0.1, 3.00004, 16.432");
                    values ("0.161458, 0.984949, 4.1074", \
                            "0.0222169, 1.77736, 5.93994", \
                            "-1.63196, 0.49672, 8.95061");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.00004, 16.432");
                    index_2 ("0.1, 3.00004, 16.432");
                    values ("0.0201823, 0.585045, 3.79567", \
                            "0.570234, 0.273439, 4.01515", \
                            "2.73215, 1.73852, 3.19439");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.00004, 16.432");
                    index_2 ("0.1, 3.00004, 16.432");
                    values ("-0.111003, -0.562828, -2.29207", \
                            "0.17033, -1.73829, -3.66331", \
                            "2.75049, 0.517416, -8.88736");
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
                    index_1 ("0.1, 0.547726, 3.00004, 16.432");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.261315, 0.259032, 0.259837, 0.266819, 0.278068", \
                            "0.27004, 0.268522, 0.269863, 0.276764, 0.287788", \
                            "0.368095, 0.36617, 0.367578, 0.373678, 0.38346", \
                            "0.906712, 0.903299, 0.904943, 0.917294, 0.934696");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.547726, 3.00004, 16.432");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.247728, 0.24697, 0.247796, 0.249676, 0.252484", \
                            "0.258886, 0.256511, 0.25745, 0.259564, 0.262099", \
                            "0.406753, 0.39444, 0.388615, 0.387848, 0.389472", \
                            "1.13173, 1.12283, 1.11323, 1.10883, 1.1101");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.547726, 3.00004, 16.432");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.5548, 0.6574, 0.8538, 1.1816, 1.5094", \
                            "0.717454, 0.820754, 1.01775, 1.34545, 1.67325", \
                            "1.4199, 1.5243, 1.7203, 2.048, 2.375", \
                            "4.0457, 4.1604, 4.3628, 4.697, 5.0298");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.547726, 3.00004, 16.432");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.334733, 0.405533, 0.515533, 0.673133, 0.822033", \
                            "0.480308, 0.551108, 0.661708, 0.819708, 0.967708", \
                            "1.03754, 1.12344, 1.24864, 1.41724, 1.56894", \
                            "3.09603, 3.22513, 3.41393, 3.65283, 3.85003");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.547726, 3.00004, 16.432");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.1496, 0.2802, 0.5576, 1.0295, 1.5073", \
                            "0.149, 0.2798, 0.5574, 1.0332, 1.5085", \
                            "0.1551, 0.2838, 0.5578, 1.0311, 1.5058", \
                            "0.1883, 0.3129, 0.578, 1.0484, 1.5299");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.547726, 3.00004, 16.432");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.1055, 0.1643, 0.2722, 0.4496, 0.6305", \
                            "0.1151, 0.1705, 0.2757, 0.451, 0.6308", \
                            "0.1887, 0.2401, 0.3352, 0.4948, 0.6633", \
                            "0.3627, 0.4392, 0.5491, 0.7086, 0.8635");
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
            max_transition : 4.204;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.347713, 1.20904, 4.204");
                    values ("-0.0145997, -0.0152883, -0.0173751, -0.019998");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.347713, 1.20904, 4.204");
                    values ("0.034216, 0.0343621, 0.0347722, 0.036304");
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
                    index_1 ("0.1, 1.20904, 4.204");
                    index_2 ("0.1, 1.20904, 4.204");
                    values ("0.383464, 0.356887, 0.243177", \
                            "1.05282, 1.0002, 0.798764", \
                            "2.78396, 2.73995, 2.54438");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1.20904, 4.204");
                    index_2 ("0.1, 1.20904, 4.204");
                    values ("0.156413, 0.576967, 1.3249", \
                            "0.172495, 0.822079, 1.6997", \
                            "-0.352187, 0.445822, 2.52093");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1.20904, 4.204");
                    index_2 ("0.1, 1.20904, 4.204");
                    values ("-0.0908203, 0.107066, 0.679219", \
                            "-0.684033, -0.479546, 0", \
                            "-1.77771, -1.57895, -1.04355");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1.20904, 4.204");
                    index_2 ("0.1, 1.20904, 4.204");
                    values ("-0.0958659, -0.279561, -0.536667", \
                            "0, -0.72617, -1.41177", \
                            "0.628906, -0.185759, -2.2747");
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
                    index_1 ("0.1, 0.347713, 1.20904, 4.204");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.234864, 0.257224, 0.292751, 0.347247, 0.397728", \
                            "0.234423, 0.256892, 0.293282, 0.348553, 0.399381", \
                            "0.246704, 0.267505, 0.304034, 0.360435, 0.41209", \
                            "0.322156, 0.337236, 0.367721, 0.420799, 0.471639");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.347713, 1.20904, 4.204");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.3059, 0.35128, 0.427432, 0.549961, 0.672487", \
                            "0.306513, 0.351608, 0.429567, 0.553462, 0.676639", \
                            "0.341137, 0.384416, 0.463787, 0.590048, 0.71454", \
                            "0.483062, 0.525868, 0.608501, 0.738997, 0.866048");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.347713, 1.20904, 4.204");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("1.0897, 1.6483, 2.6802, 4.3386, 5.9709", \
                            "1.19745, 1.75945, 2.79725, 4.46065, 6.09465", \
                            "1.69798, 2.25378, 3.29558, 4.96608, 6.60568", \
                            "3.6725, 4.2019, 5.2139, 6.868, 8.5043");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.347713, 1.20904, 4.204");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("1.12353, 1.64043, 2.60733, 4.19443, 5.77883", \
                            "1.2089, 1.7254, 2.7003, 4.2949, 5.8839", \
                            "1.56272, 2.07092, 3.05052, 4.65422, 6.24872", \
                            "2.64223, 3.15853, 4.15853, 5.77863, 7.38243");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.347713, 1.20904, 4.204");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.7762, 1.3059, 2.3086, 3.9275, 5.5194", \
                            "0.776, 1.3063, 2.3085, 3.9272, 5.5202", \
                            "0.7766, 1.3059, 2.3085, 3.9262, 5.5197", \
                            "0.853, 1.3186, 2.3103, 3.9265, 5.5201");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.347713, 1.20904, 4.204");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.6663, 1.2189, 2.327, 4.1658, 6.0083", \
                            "0.6677, 1.2202, 2.3307, 4.1693, 6.0133", \
                            "0.6693, 1.2211, 2.3311, 4.1724, 6.0158", \
                            "0.7046, 1.2494, 2.344, 4.1711, 6.0138");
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
                    index_2 ("0.1, 3.64983, 22.05");
                    values ("0.297689, 0.174557, -1.42033", \
                            "2.46761, 2.40277, 0.825516", \
                            "12.5768, 13.1567, 12.9653");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    index_2 ("0.1, 3.64983, 22.05");
                    values ("0.146322, 1.16636, 4.92533", \
                            "0.0952132, 2.71665, 6.99109", \
                            "-1.97013, 0.851314, 15.4524");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    index_2 ("0.1, 3.64983, 22.05");
                    values ("-0.0908203, 0.452263, 3.27592", \
                            "-1.43613, -0.638574, 2.73452", \
                            "-6.9871, -6.26876, -2.854");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    index_2 ("0.1, 3.64983, 22.05");
                    values ("-0.116048, -0.960066, -4.37553", \
                            "-0.0158689, -2.68418, -6.96529", \
                            "4.78788, 2.03799, -12.3538");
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
