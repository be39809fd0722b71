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
                    values ("0.0302734, 0.216466, -0.203857");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("0.222005, 2.26207, 11.783");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("0.0201823, 0.173173, 3.83252");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("-0.13623, -2.1863, -11.416");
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
            max_transition : 22.05;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    values ("-0.0122512, -0.0128547, -0.0155128, -0.0171944");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    values ("0.0276405, 0.0280244, 0.0290866, 0.0303399");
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
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("0.66097, 2.80323, 13.21");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("0.196777, 2.42442, 13.1284");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("-0.146322, -1.46114, 1.50854");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("-0.111003, -2.16466, -11.8237");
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
                    values ("0.192695, 0.209599, 0.237843, 0.278397, 0.316762", \
                            "0.192306, 0.209718, 0.238852, 0.280286, 0.318931", \
                            "0.224474, 0.238767, 0.266557, 0.308789, 0.348249", \
                            "0.469097, 0.489616, 0.516837, 0.551086, 0.584316");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.242658, 0.276974, 0.334371, 0.42731, 0.520191", \
                            "0.242755, 0.276966, 0.336376, 0.430803, 0.524368", \
                            "0.307143, 0.339459, 0.399721, 0.496619, 0.591865", \
                            "0.653261, 0.697607, 0.775361, 0.891252, 0.99977");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("1.571, 2.3769, 3.8729, 6.2762, 8.643", \
                            "1.79556, 2.61006, 4.11896, 6.53086, 8.90146", \
                            "3.68779, 4.47979, 5.98279, 8.40679, 10.7877", \
                            "15.141, 16.3758, 18.1764, 20.561, 22.8883");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("1.64773, 2.45763, 3.97893, 6.48283, 8.98363", \
                            "1.81916, 2.62946, 4.16736, 6.68656, 9.19676", \
                            "2.88898, 3.68878, 5.22898, 7.76308, 10.2835", \
                            "7.0476, 8.0525, 9.8884, 12.7374, 15.4667");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("1.1206, 1.8956, 3.3648, 5.7207, 8.0412", \
                            "1.1204, 1.8955, 3.3642, 5.7206, 8.0411", \
                            "1.131, 1.8971, 3.364, 5.7205, 8.0408", \
                            "2.1998, 2.8991, 3.9468, 5.8584, 8.052");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("1.0645, 1.964, 3.7668, 6.7722, 9.7824", \
                            "1.0682, 1.9706, 3.7717, 6.7805, 9.7913", \
                            "1.1001, 1.9854, 3.7716, 6.7818, 9.7933", \
                            "1.2397, 2.1149, 3.9063, 6.9162, 9.9172");
                }
            }
        }
    }
    cell ("sweep5v_flop_ii") {
        area : 110.592;
        cell_leakage_power : 0.638498;
        leakage_power () {
            value : 0.561428;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.912642;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.729509;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.583111;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.466697;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.841841;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.567644;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.445108;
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
            capacitance : 0.00873899;
            rise_capacitance : 0.00857408;
            fall_capacitance : 0.0089039;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 22.05;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    values ("-0.0101038, -0.0102764, 0.0149476, 0.231595");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    values ("0.0737143, 0.0771752, 0.11067, 0.330129");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0160941;
            rise_capacitance : 0.021483;
            fall_capacitance : 0.0107052;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.00210968");
                }
                fall_power ("scalar") {
                    values ("0.00208264");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("1.44808, 4.94624, 23.4028");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("0.206868, 2.94393, 16.4717");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("-0.0655924, 0.389638, 3.79175");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("-0.126139, -2.35948, -12.9653");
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
                    values ("0.236504, 0.253403, 0.281647, 0.325558, 0.368946", \
                            "0.237924, 0.254802, 0.28313, 0.326852, 0.370194", \
                            "0.280188, 0.297566, 0.326649, 0.369681, 0.413038", \
                            "0.548792, 0.568091, 0.598481, 0.644411, 0.68948");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.536333, 0.833247, 1.36953, 2.18855, 2.96723", \
                            "0.543105, 0.838746, 1.37811, 2.20192, 2.98407", \
                            "0.633721, 0.925429, 1.46362, 2.29789, 3.09073", \
                            "1.49619, 1.77347, 2.27988, 3.09174, 3.87916");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.8077, 0.9787, 1.2921, 1.799, 2.3006", \
                            "0.984965, 1.15476, 1.46886, 1.97506, 2.47626", \
                            "1.82449, 1.99849, 2.31589, 2.82619, 3.32679", \
                            "5.2262, 5.4213, 5.7545, 6.2795, 6.7919");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("2.38363, 3.88643, 6.64493, 10.9313, 15.0521", \
                            "2.58686, 4.08406, 6.85716, 11.1672, 15.3039", \
                            "3.62028, 5.10328, 7.86978, 12.2286, 16.4139", \
                            "9.7967, 11.2279, 13.8636, 18.1343, 22.2962");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.1988, 0.3959, 0.8037, 1.4892, 2.17", \
                            "0.1982, 0.3958, 0.804, 1.4888, 2.1684", \
                            "0.2047, 0.3999, 0.8045, 1.4866, 2.1711", \
                            "0.232, 0.4182, 0.8164, 1.4989, 2.1812");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.6331, 1.171, 2.1979, 3.8919, 5.5638", \
                            "0.6338, 1.1699, 2.2015, 3.8962, 5.5689", \
                            "0.6382, 1.1782, 2.2034, 3.9035, 5.5791", \
                            "0.6795, 1.1999, 2.2197, 3.9258, 5.5951");
                }
            }
        }
    }
}
