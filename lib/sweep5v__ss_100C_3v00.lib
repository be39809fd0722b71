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
    default_max_transition : 6.517;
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
        variable_2 : "constrained_pin_transition";
        index_1 ("0.1, 3.64983, 22.05");
        index_2 ("0.1, 3.64983, 22.05");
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
        cell_leakage_power : 0.609145;
        leakage_power () {
            value : 0.583104;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.749438;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.753661;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.583105;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.466741;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.844406;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.425963;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.466741;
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
            capacitance : 0.0112365;
            rise_capacitance : 0.0112524;
            fall_capacitance : 0.0112206;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 22.05;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    values ("-0.00893224, -0.0106882, 0.0154539, 0.231866");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    values ("0.0896031, 0.0906599, 0.121895, 0.337524");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00869312;
            rise_capacitance : 0.00868903;
            fall_capacitance : 0.00869721;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.010182");
                }
                fall_power ("scalar") {
                    values ("0.0101991");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    index_2 ("0.1, 3.64983, 22.05");
                    values ("0.0302734, 0.206295, -1.3516", \
                            "-0.62682, 0.216466, -0.438556", \
                            "-3.20719, -1.67683, -0.203857");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    index_2 ("0.1, 3.64983, 22.05");
                    values ("0.222005, 1.23777, 5.49805", \
                            "0.190426, 2.26207, 7.71342", \
                            "-1.48905, 1.05769, 11.783");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    index_2 ("0.1, 3.64983, 22.05");
                    values ("0.0201823, 0.69823, 5.08569", \
                            "0.634754, 0.173173, 4.9015", \
                            "3.13847, 1.78002, 3.83252");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    index_2 ("0.1, 3.64983, 22.05");
                    values ("-0.13623, -0.666492, -2.65739", \
                            "0.0714099, -2.1863, -4.35976", \
                            "3.09265, 0.361163, -11.416");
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
                    values ("0.214327, 0.212519, 0.212537, 0.218016, 0.226914", \
                            "0.216863, 0.215371, 0.215815, 0.221292, 0.229792", \
                            "0.276117, 0.274594, 0.275602, 0.280023, 0.287805", \
                            "0.637632, 0.634975, 0.635628, 0.644588, 0.657602");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.204191, 0.204153, 0.204753, 0.20587, 0.207518", \
                            "0.205317, 0.204759, 0.205758, 0.207119, 0.208799", \
                            "0.29372, 0.285455, 0.282017, 0.28207, 0.282857", \
                            "0.790861, 0.782058, 0.773823, 0.769727, 0.770314");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.7884, 0.9329, 1.2034, 1.6536, 2.1038", \
                            "0.962965, 1.10746, 1.37886, 1.82946, 2.27846", \
                            "1.83849, 1.98519, 2.25689, 2.70619, 3.15409", \
                            "5.0175, 5.1807, 5.4615, 5.9208, 6.3782");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.470433, 0.569433, 0.721433, 0.937633, 1.14113", \
                            "0.631058, 0.729358, 0.881958, 1.09876, 1.30206", \
                            "1.30388, 1.42128, 1.59458, 1.82608, 2.03458", \
                            "3.7501, 3.9316, 4.1944, 4.5212, 4.7924");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.2145, 0.3959, 0.7779, 1.4355, 2.1", \
                            "0.2137, 0.3955, 0.778, 1.436, 2.0999", \
                            "0.2207, 0.4004, 0.7811, 1.4409, 2.1001", \
                            "0.2701, 0.4436, 0.8113, 1.465, 2.1288");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.1499, 0.2336, 0.386, 0.6343, 0.887", \
                            "0.1548, 0.2369, 0.3875, 0.6347, 0.8868", \
                            "0.2542, 0.3277, 0.4639, 0.6912, 0.9292", \
                            "0.4998, 0.6043, 0.7591, 0.9801, 1.1957");
                }
            }
        }
    }
    cell ("sweep5v_flop_i") {
        area : 110.592;
        cell_leakage_power : 0.247611;
        leakage_power () {
            value : 0.345314;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.352603;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.515324;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.0230651;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.345301;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.348733;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.0274989;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.0230516;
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
            capacitance : 0.0105022;
            rise_capacitance : 0.0103137;
            fall_capacitance : 0.0106906;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 6.517;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.402423, 1.61944, 6.517");
                    values ("-0.0122512, -0.0126713, -0.0141844, -0.0162701");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.402423, 1.61944, 6.517");
                    values ("0.0276405, 0.0279058, 0.0284253, 0.029679");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00986463;
            rise_capacitance : 0.00885001;
            fall_capacitance : 0.0108793;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.00172742");
                }
                fall_power ("scalar") {
                    values ("0.00114078");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1.61944, 6.517");
                    index_2 ("0.1, 1.61944, 6.517");
                    values ("0.66097, 0.647056, 0.564726", \
                            "1.58937, 1.55635, 1.38051", \
                            "4.69236, 4.67073, 4.47658");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1.61944, 6.517");
                    index_2 ("0.1, 1.61944, 6.517");
                    values ("0.196777, 0.77898, 1.879", \
                            "0.276412, 1.18042, 2.48492", \
                            "-0.41071, 0.690256, 4.12032");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1.61944, 6.517");
                    index_2 ("0.1, 1.61944, 6.517");
                    values ("-0.146322, 0.0879494, 0.86249", \
                            "-1.06796, -0.834567, -0.184068", \
                            "-3.02898, -2.74952, -1.95173");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1.61944, 6.517");
                    index_2 ("0.1, 1.61944, 6.517");
                    values ("-0.111003, -0.402054, -0.749545", \
                            "-0.0439747, -1.03757, -2.03625", \
                            "0.86249, -0.264598, -3.70209");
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
                    values ("0.192695, 0.209599, 0.237843, 0.278397, 0.316762", \
                            "0.19201, 0.209443, 0.238256, 0.279359, 0.317896", \
                            "0.199698, 0.21645, 0.245911, 0.288181, 0.327347", \
                            "0.264645, 0.276691, 0.301675, 0.342031, 0.380991");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.402423, 1.61944, 6.517");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.242658, 0.276974, 0.334371, 0.42731, 0.520191", \
                            "0.241914, 0.276222, 0.334837, 0.428579, 0.521822", \
                            "0.261975, 0.295079, 0.355245, 0.451312, 0.545653", \
                            "0.367393, 0.400313, 0.462781, 0.561819, 0.658338");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.402423, 1.61944, 6.517");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("1.571, 2.3769, 3.8729, 6.2762, 8.643", \
                            "1.69533, 2.50843, 4.01283, 6.42143, 8.79053", \
                            "2.38309, 3.19549, 4.71089, 7.13379, 9.51049", \
                            "5.5891, 6.368, 7.8466, 10.2542, 12.6306");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.402423, 1.61944, 6.517");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("1.64773, 2.45763, 3.97893, 6.48283, 8.98363", \
                            "1.75084, 2.56214, 4.09404, 6.60754, 9.11454", \
                            "2.20423, 3.00583, 4.54833, 7.07963, 9.59633", \
                            "3.69493, 4.51393, 6.09033, 8.64543, 11.1777");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.402423, 1.61944, 6.517");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("1.1206, 1.8956, 3.3648, 5.7207, 8.0412", \
                            "1.1198, 1.8958, 3.3643, 5.7206, 8.0407", \
                            "1.1202, 1.895, 3.3644, 5.7202, 8.0406", \
                            "1.2582, 1.9224, 3.365, 5.721, 8.0411");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.402423, 1.61944, 6.517");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("1.0645, 1.964, 3.7668, 6.7722, 9.7824", \
                            "1.0672, 1.9695, 3.7708, 6.7789, 9.7891", \
                            "1.0706, 1.9718, 3.7717, 6.7821, 9.7942", \
                            "1.1331, 2.0174, 3.7992, 6.7846, 9.7934");
                }
            }
        }
    }
    cell ("sweep5v_flop_ii") {
        area : 110.592;
        cell_leakage_power : 0.541165;
        leakage_power () {
            value : 0.475888;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.803493;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.644034;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.473959;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.359634;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.841778;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.373034;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.357498;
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
            capacitance : 0.0105014;
            rise_capacitance : 0.0103284;
            fall_capacitance : 0.0106744;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 22.05;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    values ("-0.004402, -0.0072073, 0.0161679, 0.229235");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    values ("0.0987844, 0.100529, 0.129892, 0.344394");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0103971;
            rise_capacitance : 0.00948319;
            fall_capacitance : 0.011311;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.00485966");
                }
                fall_power ("scalar") {
                    values ("0.00488154");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    index_2 ("0.1, 3.64983, 22.05");
                    values ("0.504557, 0.507804, -0.320719", \
                            "2.84846, 2.84652, 1.90901", \
                            "14.2033, 14.7045, 14.9224");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    index_2 ("0.1, 3.64983, 22.05");
                    values ("0.176595, 1.27744, 5.08569", \
                            "0.349115, 2.91146, 7.24907", \
                            "-0.893433, 1.88321, 16.3494");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    index_2 ("0.1, 3.64983, 22.05");
                    values ("-0.151367, 0.222164, 2.13049", \
                            "-1.95187, -1.34209, 0.928706", \
                            "-8.61361, -7.97139, -4.97412");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    index_2 ("0.1, 3.64983, 22.05");
                    values ("-0.13623, -1.07115, -4.5588", \
                            "-0.269771, -2.87899, -7.19747", \
                            "3.96318, 1.23827, -13.0061");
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
                    values ("0.29553, 0.312885, 0.341841, 0.385742, 0.428991", \
                            "0.294304, 0.311594, 0.340249, 0.384519, 0.427703", \
                            "0.33627, 0.354021, 0.38292, 0.426409, 0.470494", \
                            "0.602649, 0.62143, 0.652032, 0.698635, 0.743821");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.313712, 0.367107, 0.46717, 0.624089, 0.773783", \
                            "0.312816, 0.366038, 0.466299, 0.623468, 0.773481", \
                            "0.377502, 0.43148, 0.531615, 0.689386, 0.83991", \
                            "0.787758, 0.855375, 0.970879, 1.1376, 1.29123");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("1.0479, 1.2192, 1.5347, 2.0425, 2.5437", \
                            "1.21036, 1.38126, 1.69566, 2.20476, 2.70616", \
                            "2.11579, 2.29059, 2.60919, 3.11929, 3.62359", \
                            "5.6534, 5.8461, 6.1814, 6.708, 7.2224");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("1.66433, 2.13103, 3.02283, 4.46443, 5.87413", \
                            "1.83076, 2.29836, 3.19206, 4.63536, 6.04606", \
                            "2.89718, 3.37718, 4.27188, 5.71718, 7.12978", \
                            "7.525, 8.1236, 9.1536, 10.6763, 12.116");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.2466, 0.4445, 0.85, 1.535, 2.2174", \
                            "0.2467, 0.4444, 0.852, 1.5333, 2.2183", \
                            "0.2535, 0.4497, 0.8534, 1.5374, 2.2196", \
                            "0.2891, 0.4745, 0.8719, 1.5513, 2.2336");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.4927, 0.8161, 1.4557, 2.4983, 3.5324", \
                            "0.4932, 0.8188, 1.4546, 2.4999, 3.533", \
                            "0.523, 0.8444, 1.4611, 2.5001, 3.5325", \
                            "0.6876, 1.0194, 1.6125, 2.5933, 3.5909");
                }
            }
        }
    }
}
