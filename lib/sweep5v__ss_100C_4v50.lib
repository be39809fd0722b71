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
    default_max_transition : 2.882;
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
        cell_leakage_power : 0.93115;
        leakage_power () {
            value : 0.784442;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 1.54312;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 1.17011;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.787831;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.784373;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 1.53724;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.0542896;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.78779;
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
            capacitance : 0.0102423;
            rise_capacitance : 0.01003;
            fall_capacitance : 0.0104546;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 2.882;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.306595, 0.940003, 2.882");
                    values ("-0.0400108, -0.0444024, -0.0453823, -0.0486698");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.306595, 0.940003, 2.882");
                    values ("0.0724016, 0.0723978, 0.0720838, 0.0733579");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0108789;
            rise_capacitance : 0.00984105;
            fall_capacitance : 0.0119168;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.00795842");
                }
                fall_power ("scalar") {
                    values ("0.0071508");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 0.940003, 2.882");
                    values ("0.302734, 0.698991, 1.42646");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 0.940003, 2.882");
                    values ("0.181641, 0.622038, 1.76154");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 0.940003, 2.882");
                    values ("-0.0555013, 0.00641277, 0.919062");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 0.940003, 2.882");
                    values ("-0.0857747, -0.480957, -1.31158");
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
                    index_1 ("0.1, 0.306595, 0.940003, 2.882");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("1.13377, 1.20778, 1.3375, 1.54379, 1.73824", \
                            "1.13183, 1.20567, 1.3314, 1.53818, 1.73276", \
                            "1.18392, 1.25436, 1.37439, 1.57204, 1.76049", \
                            "1.49207, 1.55511, 1.65948, 1.83343, 2.00051");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.306595, 0.940003, 2.882");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.488376, 0.501946, 0.524338, 0.555362, 0.584297", \
                            "0.490548, 0.504825, 0.529054, 0.561625, 0.591031", \
                            "0.521003, 0.537669, 0.565254, 0.601451, 0.632949", \
                            "0.626105, 0.643751, 0.675447, 0.719501, 0.757944");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.306595, 0.940003, 2.882");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("1.5368, 1.9363, 2.6577, 3.7731, 4.8379", \
                            "1.62404, 2.02334, 2.74044, 3.85654, 4.92064", \
                            "1.99558, 2.38968, 3.09808, 4.19908, 5.25398", \
                            "3.3546, 3.737, 4.4201, 5.484, 6.5048");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.306595, 0.940003, 2.882");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.416433, 0.499833, 0.635333, 0.832233, 1.01773", \
                            "0.474022, 0.558022, 0.694522, 0.892522, 1.07872", \
                            "0.61962, 0.71452, 0.86032, 1.06372, 1.25122", \
                            "0.715467, 0.861767, 1.06757, 1.32257, 1.54107");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.306595, 0.940003, 2.882");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("1.0621, 1.397, 2.0251, 3.0516, 4.0562", \
                            "1.0609, 1.396, 2.0214, 3.0485, 4.0563", \
                            "1.057, 1.3913, 2.0162, 3.0455, 4.0538", \
                            "1.0504, 1.3847, 2.012, 3.0414, 4.0485");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.306595, 0.940003, 2.882");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.1636, 0.229, 0.3535, 0.5576, 0.7636", \
                            "0.1645, 0.2301, 0.3543, 0.5587, 0.765", \
                            "0.2064, 0.2624, 0.3737, 0.568, 0.77", \
                            "0.3438, 0.3942, 0.4856, 0.654, 0.8398");
                }
            }
        }
    }
    cell ("sweep5v_flop_ii") {
        area : 110.592;
        cell_leakage_power : 1.45341;
        leakage_power () {
            value : 1.27512;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 2.08685;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 1.65704;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 1.33156;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 1.063;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 1.91745;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 1.28955;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 1.00669;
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
            capacitance : 0.0088167;
            rise_capacitance : 0.00866416;
            fall_capacitance : 0.00896924;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 22.05;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    values ("-0.0312021, -0.0115416, 0.195537, 1.61116");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    values ("0.176605, 0.204382, 0.428775, 1.85236");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0114914;
            rise_capacitance : 0.0121711;
            fall_capacitance : 0.0108117;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.00469989");
                }
                fall_power ("scalar") {
                    values ("0.00466805");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("0.35319, 2.82488, 15.9417");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("0.146322, 2.25124, 12.313");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("-0.0655924, 0.476225, 6.44189");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("-0.0958659, -1.82914, -10.9675");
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
                    values ("0.540359, 0.577964, 0.647915, 0.757659, 0.866951", \
                            "0.568403, 0.606844, 0.677131, 0.786805, 0.896317", \
                            "0.837538, 0.879028, 0.951183, 1.06403, 1.1707", \
                            "2.44987, 2.50996, 2.59539, 2.71708, 2.83394");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.628392, 0.785194, 1.07991, 1.5565, 2.02613", \
                            "0.670332, 0.826602, 1.1231, 1.60178, 2.07293", \
                            "1.09537, 1.257, 1.55337, 2.03738, 2.51381", \
                            "3.98678, 4.29352, 4.77002, 5.41736, 5.98129");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.5188, 0.6309, 0.8397, 1.1789, 1.5148", \
                            "0.695365, 0.807865, 1.01666, 1.35626, 1.69086", \
                            "1.52769, 1.64869, 1.86319, 2.20589, 2.54339", \
                            "5.0469, 5.2332, 5.4905, 5.8638, 6.2196");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.710033, 0.957833, 1.42833, 2.19683, 2.95873", \
                            "0.902158, 1.14976, 1.62226, 2.39336, 3.15566", \
                            "1.92738, 2.18958, 2.66718, 3.44708, 4.21698", \
                            "7.4725, 7.962, 8.7305, 9.7781, 10.6921");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.1374, 0.2711, 0.5471, 1.0155, 1.4846", \
                            "0.1372, 0.2705, 0.547, 1.016, 1.4804", \
                            "0.1526, 0.2785, 0.5526, 1.0187, 1.4829", \
                            "0.225, 0.3289, 0.5785, 1.0345, 1.5035");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.2211, 0.3985, 0.7515, 1.3325, 1.9141", \
                            "0.2211, 0.3991, 0.7515, 1.3353, 1.9146", \
                            "0.2567, 0.4244, 0.7622, 1.341, 1.9213", \
                            "0.472, 0.7124, 1.1043, 1.6669, 2.197");
                }
            }
        }
    }
}
