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
    default_max_transition : 6.517;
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
        index_1 ("0.1, 0.450797, 2.03218, 9.161");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    lu_table_template ("constraint_template") {
        variable_1 : "related_pin_transition";
        index_1 ("0.1, 2.03218, 9.161");
    }
    power_lut_template ("output_energy_template") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.450797, 2.03218, 9.161");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    power_lut_template ("input_energy_template") {
        variable_1 : "input_transition_time";
        index_1 ("0.1, 0.450797, 2.03218, 9.161");
    }
    cell ("sweep5v_flop_r") {
        area : 110.592;
        cell_leakage_power : 1.39014;
        leakage_power () {
            value : 1.33154;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 1.71409;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 1.7204;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 1.33154;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 1.06305;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 1.92463;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.972865;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 1.06304;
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
            capacitance : 0.0113388;
            rise_capacitance : 0.0113498;
            fall_capacitance : 0.0113278;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 9.161;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.450797, 2.03218, 9.161");
                    values ("-0.022748, -0.0167069, 0.0825579, 0.616077");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.450797, 2.03218, 9.161");
                    values ("0.20422, 0.218179, 0.327098, 0.865922");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00878358;
            rise_capacitance : 0.00878546;
            fall_capacitance : 0.0087817;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.0222369");
                }
                fall_power ("scalar") {
                    values ("0.0221398");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 2.03218, 9.161");
                    values ("0.0201823, -0.0982847, -1.04904");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 2.03218, 9.161");
                    values ("0.146322, 1.08113, 4.49308");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 2.03218, 9.161");
                    values ("0.0252279, 0.507805, 4.27535");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 2.03218, 9.161");
                    values ("-0.0958659, -1.00742, -4.37432");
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
                    index_1 ("0.1, 0.450797, 2.03218, 9.161");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.536053, 0.52915, 0.529526, 0.548115, 0.575686", \
                            "0.555965, 0.549414, 0.551062, 0.569232, 0.597194", \
                            "0.763855, 0.756945, 0.756766, 0.771065, 0.795261", \
                            "1.69362, 1.68152, 1.68126, 1.70569, 1.7436");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.450797, 2.03218, 9.161");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.492832, 0.482891, 0.481228, 0.487543, 0.498237", \
                            "0.532014, 0.519257, 0.51607, 0.521643, 0.531703", \
                            "0.856888, 0.829675, 0.809815, 0.804959, 0.808574", \
                            "2.10909, 2.09641, 2.07984, 2.07165, 2.07471");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.450797, 2.03218, 9.161");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.5019, 0.5952, 0.7723, 1.0687, 1.3676", \
                            "0.623023, 0.716323, 0.893923, 1.19072, 1.48902", \
                            "1.11866, 1.21256, 1.38916, 1.68406, 1.98036", \
                            "2.6355, 2.7344, 2.9162, 3.2181, 3.5203");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.450797, 2.03218, 9.161");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.311133, 0.381633, 0.493533, 0.656733, 0.811633", \
                            "0.417579, 0.488179, 0.599779, 0.762679, 0.917479", \
                            "0.794788, 0.875388, 0.997488, 1.16759, 1.32439", \
                            "1.89867, 2.01477, 2.18707, 2.40897, 2.60057");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.450797, 2.03218, 9.161");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.1471, 0.2712, 0.529, 0.9773, 1.4255", \
                            "0.1465, 0.2709, 0.5291, 0.9747, 1.4231", \
                            "0.1506, 0.2744, 0.5313, 0.9772, 1.4263", \
                            "0.179, 0.2977, 0.5532, 0.9982, 1.4509");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.450797, 2.03218, 9.161");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.1108, 0.1702, 0.2837, 0.4724, 0.6645", \
                            "0.1206, 0.1761, 0.2866, 0.4737, 0.665", \
                            "0.1879, 0.24, 0.3385, 0.51, 0.6919", \
                            "0.3377, 0.409, 0.5156, 0.6817, 0.8497");
                }
            }
        }
    }
    cell ("sweep5v_flop_i") {
        area : 110.592;
        cell_leakage_power : 0.557685;
        leakage_power () {
            value : 0.784437;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.796194;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 1.17011;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.0409051;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.784367;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.790307;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.0542889;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.0408676;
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
            capacitance : 0.0105275;
            rise_capacitance : 0.0103072;
            fall_capacitance : 0.0107478;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 6.517;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.402423, 1.61944, 6.517");
                    values ("-0.038183, -0.0389905, -0.0407802, -0.0447668");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.402423, 1.61944, 6.517");
                    values ("0.065288, 0.0652057, 0.0655738, 0.0683095");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0101075;
            rise_capacitance : 0.00919332;
            fall_capacitance : 0.0110218;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.00371527");
                }
                fall_power ("scalar") {
                    values ("0.00286847");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1.61944, 6.517");
                    values ("0.297689, 0.977421, 2.6023");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1.61944, 6.517");
                    values ("0.13623, 0.909753, 3.36131");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1.61944, 6.517");
                    values ("-0.126139, -0.563897, 0.325288");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1.61944, 6.517");
                    values ("-0.0857747, -0.781937, -2.80367");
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
                    values ("0.425477, 0.449885, 0.486902, 0.544487, 0.600527", \
                            "0.424295, 0.44946, 0.488525, 0.547123, 0.603832", \
                            "0.484152, 0.500777, 0.534032, 0.590486, 0.646541", \
                            "0.758121, 0.786645, 0.823157, 0.871323, 0.914802");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.402423, 1.61944, 6.517");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.553712, 0.647354, 0.806357, 1.05854, 1.30849", \
                            "0.558666, 0.651244, 0.813714, 1.06928, 1.32099", \
                            "0.64973, 0.742328, 0.906948, 1.16752, 1.42212", \
                            "0.979878, 1.09652, 1.28876, 1.57479, 1.84506");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.402423, 1.61944, 6.517");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.6268, 0.9163, 1.4502, 2.307, 3.1519", \
                            "0.753229, 1.04593, 1.58333, 2.44253, 3.28853", \
                            "1.37789, 1.66609, 2.19849, 3.05609, 3.90159", \
                            "3.4646, 3.9837, 4.7481, 5.6911, 6.523");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.402423, 1.61944, 6.517");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("1.04753, 1.57863, 2.57373, 4.19833, 5.81653", \
                            "1.12854, 1.65784, 2.66074, 4.29434, 5.91804", \
                            "1.43443, 1.96463, 2.97053, 4.61133, 6.23993", \
                            "1.99983, 2.65013, 3.78563, 5.53393, 7.21433");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.402423, 1.61944, 6.517");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.4509, 0.7605, 1.3534, 2.3178, 3.2691", \
                            "0.4514, 0.7607, 1.3536, 2.3179, 3.2691", \
                            "0.5338, 0.7899, 1.3574, 2.3183, 3.2692", \
                            "1.1384, 1.4452, 1.8932, 2.5828, 3.376");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.402423, 1.61944, 6.517");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.7135, 1.3041, 2.4869, 4.4552, 6.4236", \
                            "0.7155, 1.3075, 2.4918, 4.4589, 6.4287", \
                            "0.735, 1.3139, 2.489, 4.4572, 6.4284", \
                            "0.8322, 1.3912, 2.5537, 4.5006, 6.4472");
                }
            }
        }
    }
    cell ("sweep5v_flop_ii") {
        area : 110.592;
        cell_leakage_power : 1.22529;
        leakage_power () {
            value : 1.07633;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 1.8292;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 1.45835;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 1.07391;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.808899;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 1.91737;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.833541;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.804691;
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
            capacitance : 0.0105692;
            rise_capacitance : 0.01041;
            fall_capacitance : 0.0107284;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 22.05;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    values ("-0.0170533, -0.00717236, 0.193511, 1.59903");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    values ("0.228713, 0.252313, 0.465606, 1.88087");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0104768;
            rise_capacitance : 0.00946755;
            fall_capacitance : 0.0114861;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.0108938");
                }
                fall_power ("scalar") {
                    values ("0.0109316");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("0.222005, 1.69926, 8.7251");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("0.126139, 2.21877, 12.1907");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("-0.201823, -0.7901, -3.66943");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("-0.100911, -1.86161, -10.9268");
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
                    values ("0.666992, 0.70831, 0.780643, 0.891634, 1.00225", \
                            "0.688618, 0.729678, 0.801926, 0.913399, 1.02381", \
                            "0.955486, 0.999142, 1.07316, 1.18661, 1.29439", \
                            "2.56696, 2.62823, 2.71758, 2.84213, 2.96143");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.633354, 0.700667, 0.826186, 1.02613, 1.22245", \
                            "0.659045, 0.725757, 0.851499, 1.05223, 1.24916", \
                            "1.00239, 1.06991, 1.19489, 1.39561, 1.59569", \
                            "3.13831, 3.27418, 3.49682, 3.80926, 4.08379");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.6624, 0.7768, 0.9881, 1.3286, 1.665", \
                            "0.831865, 0.946465, 1.15766, 1.49806, 1.83416", \
                            "1.70499, 1.82709, 2.04339, 2.38769, 2.72569", \
                            "5.3147, 5.501, 5.7648, 6.1436, 6.5025");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.807433, 0.975533, 1.28703, 1.79043, 2.28843", \
                            "0.985758, 1.15326, 1.46586, 1.96986, 2.46816", \
                            "1.98928, 2.16958, 2.49098, 3.00268, 3.50718", \
                            "6.7674, 7.0936, 7.635, 8.399, 9.0735");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.172, 0.3054, 0.5814, 1.0494, 1.5158", \
                            "0.172, 0.3052, 0.5815, 1.0491, 1.5136", \
                            "0.1898, 0.3147, 0.5878, 1.0505, 1.5186", \
                            "0.276, 0.3784, 0.6205, 1.0738, 1.5401");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.232, 0.3639, 0.6311, 1.0846, 1.5375", \
                            "0.2328, 0.3643, 0.6313, 1.0847, 1.5387", \
                            "0.2691, 0.3985, 0.654, 1.1001, 1.5513", \
                            "0.5258, 0.7241, 1.0562, 1.5463, 1.996");
                }
            }
        }
    }
}
