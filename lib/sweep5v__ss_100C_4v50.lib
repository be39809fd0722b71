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
    default_max_transition : 2.221;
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
        index_1 ("0.1, 0.415593, 1.72717, 7.178");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    lu_table_template ("constraint_template") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.1, 1.72717, 7.178");
        index_2 ("0.1, 1.72717, 7.178");
    }
    power_lut_template ("output_energy_template") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.415593, 1.72717, 7.178");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    power_lut_template ("input_energy_template") {
        variable_1 : "input_transition_time";
        index_1 ("0.1, 0.415593, 1.72717, 7.178");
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
            max_transition : 7.178;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.415593, 1.72717, 7.178");
                    values ("-0.022748, -0.0180845, 0.0611319, 0.464621");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.415593, 1.72717, 7.178");
                    values ("0.20422, 0.216346, 0.305868, 0.713701");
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
                    index_1 ("0.1, 1.72717, 7.178");
                    index_2 ("0.1, 1.72717, 7.178");
                    values ("0.0201823, 0.0636977, -0.497061", \
                            "-0.331228, -0.0692457, -0.400285", \
                            "-1.31829, -0.776311, -0.762025");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1.72717, 7.178");
                    index_2 ("0.1, 1.72717, 7.178");
                    values ("0.146322, 0.681565, 2.21516", \
                            "0.101916, 0.93097, 2.97182", \
                            "-0.486255, 0.594363, 3.52851");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1.72717, 7.178");
                    index_2 ("0.1, 1.72717, 7.178");
                    values ("0.0252279, 0.401295, 1.97744", \
                            "0.363077, 0.400086, 2.38958", \
                            "1.3399, 1.00678, 3.13093");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1.72717, 7.178");
                    index_2 ("0.1, 1.72717, 7.178");
                    values ("-0.0958659, -0.363077, -1.09137", \
                            "0.101916, -0.861724, -1.77096", \
                            "1.44796, 0.194078, -3.44568");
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
                    index_1 ("0.1, 0.415593, 1.72717, 7.178");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.536053, 0.52915, 0.529526, 0.548115, 0.575686", \
                            "0.552427, 0.54594, 0.547477, 0.566237, 0.593664", \
                            "0.723095, 0.716189, 0.715609, 0.730959, 0.755921", \
                            "1.44001, 1.42889, 1.42906, 1.45237, 1.48661");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.415593, 1.72717, 7.178");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.492832, 0.482891, 0.481228, 0.487543, 0.498237", \
                            "0.525939, 0.513386, 0.510733, 0.516525, 0.526782", \
                            "0.796639, 0.769848, 0.751577, 0.747922, 0.75229", \
                            "1.78048, 1.76274, 1.74269, 1.73358, 1.73721");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.415593, 1.72717, 7.178");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.5019, 0.5952, 0.7723, 1.0687, 1.3676", \
                            "0.609455, 0.703055, 0.880555, 1.17736, 1.47576", \
                            "1.03601, 1.12991, 1.30661, 1.60151, 1.89831", \
                            "2.253, 2.3508, 2.5311, 2.8309, 3.131");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.415593, 1.72717, 7.178");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.311133, 0.381633, 0.493533, 0.656733, 0.811633", \
                            "0.407264, 0.477164, 0.588764, 0.751964, 0.906664", \
                            "0.731949, 0.810049, 0.929349, 1.09725, 1.25335", \
                            "1.62737, 1.73567, 1.89727, 2.10677, 2.28837");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.415593, 1.72717, 7.178");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.1471, 0.2712, 0.529, 0.9773, 1.4255", \
                            "0.1466, 0.2709, 0.5299, 0.9774, 1.4248", \
                            "0.1495, 0.2733, 0.5304, 0.9767, 1.4241", \
                            "0.172, 0.292, 0.5488, 0.9949, 1.4429");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.415593, 1.72717, 7.178");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.1108, 0.1702, 0.2837, 0.4724, 0.6645", \
                            "0.1186, 0.1748, 0.2859, 0.4731, 0.6649", \
                            "0.1764, 0.2277, 0.327, 0.5018, 0.6857", \
                            "0.3081, 0.3742, 0.4769, 0.6408, 0.8109");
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
            max_transition : 2.221;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.281093, 0.790131, 2.221");
                    values ("-0.038183, -0.0389386, -0.039181, -0.0418823");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.281093, 0.790131, 2.221");
                    values ("0.065288, 0.0651991, 0.0651917, 0.0662197");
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
                    index_1 ("0.1, 0.790131, 2.221");
                    index_2 ("0.1, 0.790131, 2.221");
                    values ("0.297689, 0.28036, 0.237008", \
                            "0.678472, 0.63539, 0.535329", \
                            "1.38142, 1.31999, 1.19818");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 0.790131, 2.221");
                    index_2 ("0.1, 0.790131, 2.221");
                    values ("0.13623, 0.392504, 0.778739", \
                            "0.145787, 0.499675, 0.938659", \
                            "-0.108346, 0.351997, 1.19818");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 0.790131, 2.221");
                    index_2 ("0.1, 0.790131, 2.221");
                    values ("-0.126139, -0.0504648, 0.142205", \
                            "-0.515863, -0.425649, -0.249331", \
                            "-0.920944, -0.80666, -0.586343");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 0.790131, 2.221");
                    index_2 ("0.1, 0.790131, 2.221");
                    values ("-0.0857747, -0.207467, -0.318267", \
                            "-0.0112144, -0.413312, -0.762661", \
                            "0.365669, -0.117332, -1.03672");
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
                    index_1 ("0.1, 0.281093, 0.790131, 2.221");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.425477, 0.449885, 0.486902, 0.544487, 0.600527", \
                            "0.423406, 0.448641, 0.487254, 0.54548, 0.601924", \
                            "0.436628, 0.45941, 0.497926, 0.557064, 0.613923", \
                            "0.522178, 0.536948, 0.566162, 0.619488, 0.674037");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.281093, 0.790131, 2.221");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.553712, 0.647354, 0.806357, 1.05854, 1.30849", \
                            "0.554754, 0.647743, 0.809061, 1.06313, 1.31426", \
                            "0.58359, 0.675387, 0.839563, 1.09763, 1.35073", \
                            "0.694968, 0.789438, 0.956502, 1.21869, 1.47422");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.281093, 0.790131, 2.221");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.6268, 0.9163, 1.4502, 2.307, 3.1519", \
                            "0.699105, 0.991005, 1.5273, 2.3857, 3.2313", \
                            "0.943018, 1.23382, 1.77172, 2.63232, 3.47892", \
                            "1.6767, 1.9877, 2.5178, 3.3712, 4.2147");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.281093, 0.790131, 2.221");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("1.04753, 1.57863, 2.57373, 4.19833, 5.81653", \
                            "1.09618, 1.62648, 2.62718, 4.25728, 5.87928", \
                            "1.23539, 1.76249, 2.76789, 4.40639, 6.03299", \
                            "1.54563, 2.08903, 3.10083, 4.74573, 6.37643");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.281093, 0.790131, 2.221");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.4509, 0.7605, 1.3534, 2.3178, 3.2691", \
                            "0.451, 0.7605, 1.3535, 2.3179, 3.2692", \
                            "0.4567, 0.7627, 1.3537, 2.3179, 3.2691", \
                            "0.6261, 0.8506, 1.3688, 2.3183, 3.2697");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.281093, 0.790131, 2.221");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.7135, 1.3041, 2.4869, 4.4552, 6.4236", \
                            "0.7158, 1.3065, 2.4896, 4.4582, 6.4273", \
                            "0.717, 1.3069, 2.492, 4.4591, 6.4303", \
                            "0.7459, 1.3227, 2.4908, 4.4583, 6.4274");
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
                    index_2 ("0.1, 3.64983, 22.05");
                    values ("0.222005, -0.00793443, -2.19922", \
                            "1.88046, 1.69926, -0.335366", \
                            "9.00305, 9.44184, 8.7251");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    index_2 ("0.1, 3.64983, 22.05");
                    values ("0.126139, 1.00767, 4.65043", \
                            "-0.245967, 2.21877, 6.9395", \
                            "-3.757, -1.08349, 12.1907");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    index_2 ("0.1, 3.64983, 22.05");
                    values ("-0.201823, 0.055541, 2.29085", \
                            "-1.35679, -0.7901, 1.59944", \
                            "-6.29985, -5.9334, -3.66943");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    index_2 ("0.1, 3.64983, 22.05");
                    values ("-0.100911, -0.936263, -4.44425", \
                            "0.595082, -1.86161, -6.9137", \
                            "5.3606, 2.70873, -10.9268");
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
