/* ==================================================================
   sweep5v__tt_025C_5v00.lib  sweep5v slices at tt_025C_5v00
   ================================================================== */

/* Written by python3 -m sweepflop.characterise --corners ci; change the characteriser, not this file.
   Characterised with ngspice on the netlist that signoff extract writes. */

library ("sweep5v__tt_025C_5v00") {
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
    nom_voltage : 5;
    default_operating_conditions : "tt_025C_5v00";
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 4.535;
    operating_conditions ("tt_025C_5v00") {
        process : 1;
        temperature : 25;
        voltage : 5;
    }
    voltage_map ("VPWR", 5);
    voltage_map ("VGND", 0);
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.409124, 1.67382, 6.848");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    lu_table_template ("constraint_template") {
        variable_1 : "related_pin_transition";
        index_1 ("0.1, 1.67382, 6.848");
    }
    power_lut_template ("output_energy_template") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.409124, 1.67382, 6.848");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    power_lut_template ("input_energy_template") {
        variable_1 : "input_transition_time";
        index_1 ("0.1, 0.409124, 1.67382, 6.848");
    }
    cell ("sweep5v_flop_r") {
        area : 110.592;
        cell_leakage_power : 0.129207;
        leakage_power () {
            value : 0.128752;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.16078;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.159885;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.128751;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.0980794;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.161289;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.0980345;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.0980817;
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
            capacitance : 0.0114498;
            rise_capacitance : 0.0114533;
            fall_capacitance : 0.0114462;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 6.848;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.409124, 1.67382, 6.848");
                    values ("-0.0289413, -0.00913771, 0.156359, 0.919633");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.409124, 1.67382, 6.848");
                    values ("0.254333, 0.286289, 0.463005, 1.23271");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00874189;
            rise_capacitance : 0.00874668;
            fall_capacitance : 0.00873709;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.0267407");
                }
                fall_power ("scalar") {
                    values ("0.0265122");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1.67382, 6.848");
                    values ("0.0100911, -0.167357, -1.08995");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1.67382, 6.848");
                    values ("0.116048, 0.836784, 3.23779");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1.67382, 6.848");
                    values ("0.0252279, 0.540106, 3.62247");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1.67382, 6.848");
                    values ("-0.0807292, -0.783535, -3.14161");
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
                    index_1 ("0.1, 0.409124, 1.67382, 6.848");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.678752, 0.670576, 0.673632, 0.701076, 0.738181", \
                            "0.727639, 0.720297, 0.723998, 0.751484, 0.788141", \
                            "1.06393, 1.05463, 1.05645, 1.07615, 1.10792", \
                            "2.38085, 2.36663, 2.3689, 2.40598, 2.4569");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.409124, 1.67382, 6.848");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.620358, 0.605659, 0.604092, 0.614904, 0.631677", \
                            "0.710838, 0.689761, 0.683703, 0.69137, 0.706459", \
                            "1.21779, 1.18225, 1.15465, 1.14655, 1.15226", \
                            "2.96429, 2.95413, 2.93641, 2.92768, 2.93358");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.409124, 1.67382, 6.848");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.3735, 0.4427, 0.5767, 0.8032, 1.0313", \
                            "0.486073, 0.555573, 0.689673, 0.916273, 1.14427", \
                            "0.894038, 0.963538, 1.09664, 1.32124, 1.54714", \
                            "2.097, 2.1694, 2.3057, 2.5343, 2.7639");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.409124, 1.67382, 6.848");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.234933, 0.287733, 0.372633, 0.497433, 0.616833", \
                            "0.330918, 0.384018, 0.468718, 0.593118, 0.712018", \
                            "0.643543, 0.704543, 0.797243, 0.927343, 1.04784", \
                            "1.52547, 1.61217, 1.73987, 1.90647, 2.05207");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.409124, 1.67382, 6.848");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.1066, 0.2, 0.395, 0.7313, 1.068", \
                            "0.1067, 0.1999, 0.3959, 0.7314, 1.068", \
                            "0.11, 0.2025, 0.3973, 0.7321, 1.0683", \
                            "0.1289, 0.2175, 0.4108, 0.7474, 1.0861");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.409124, 1.67382, 6.848");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.0826, 0.1264, 0.2113, 0.3532, 0.4985", \
                            "0.0935, 0.1347, 0.2155, 0.3552, 0.4993", \
                            "0.1474, 0.186, 0.2578, 0.3857, 0.521", \
                            "0.2569, 0.3113, 0.3917, 0.5152, 0.6418");
                }
            }
        }
    }
    cell ("sweep5v_flop_i") {
        area : 110.592;
        cell_leakage_power : 0.0467251;
        leakage_power () {
            value : 0.0653925;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.0658407;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.0969251;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.00318163;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.0661667;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.0670522;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.00442207;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.00481946;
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
            capacitance : 0.0106321;
            rise_capacitance : 0.0104163;
            fall_capacitance : 0.0108479;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 4.535;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.356609, 1.2717, 4.535");
                    values ("-0.0478581, -0.0485215, -0.051589, -0.0566296");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.356609, 1.2717, 4.535");
                    values ("0.0818935, 0.0816318, 0.0818455, 0.085293");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0102115;
            rise_capacitance : 0.00941572;
            fall_capacitance : 0.0110073;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.00449129");
                }
                fall_power ("scalar") {
                    values ("0.00353416");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1.2717, 4.535");
                    values ("0.211914, 0.660501, 1.55753");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1.2717, 4.535");
                    values ("0.111003, 0.660501, 2.17073");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1.2717, 4.535");
                    values ("-0.0958659, -0.354585, 0.294336");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1.2717, 4.535");
                    values ("-0.0756836, -0.563164, -1.82734");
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
                    index_1 ("0.1, 0.356609, 1.2717, 4.535");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.529133, 0.561729, 0.611802, 0.685657, 0.761442", \
                            "0.531443, 0.563024, 0.614466, 0.689926, 0.766615", \
                            "0.631656, 0.649716, 0.68867, 0.757128, 0.830919", \
                            "0.988267, 1.02565, 1.07149, 1.12761, 1.18241");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.356609, 1.2717, 4.535");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.710885, 0.839812, 1.06205, 1.41275, 1.75992", \
                            "0.728103, 0.855117, 1.08192, 1.4375, 1.78736", \
                            "0.876503, 1.00587, 1.2354, 1.5967, 1.95", \
                            "1.33772, 1.50629, 1.77582, 2.17265, 2.54813");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.356609, 1.2717, 4.535");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.447, 0.651, 1.0271, 1.6307, 2.2259", \
                            "0.557432, 0.761932, 1.14003, 1.74523, 2.34133", \
                            "1.02925, 1.23115, 1.60085, 2.20095, 2.79475", \
                            "2.4156, 2.7665, 3.2891, 3.9433, 4.5232");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.356609, 1.2717, 4.535");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.738033, 1.09693, 1.76813, 2.86183, 3.94953", \
                            "0.809529, 1.16663, 1.84293, 2.94303, 4.03463", \
                            "1.06025, 1.42295, 2.10145, 3.20615, 4.30065", \
                            "1.54037, 2.00157, 2.77787, 3.96057, 5.09327");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.356609, 1.2717, 4.535");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.3151, 0.5298, 0.944, 1.6179, 2.2894", \
                            "0.3164, 0.5305, 0.944, 1.6183, 2.2894", \
                            "0.3961, 0.5659, 0.9492, 1.6187, 2.2894", \
                            "0.7848, 1.0021, 1.3233, 1.8132, 2.3718");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.356609, 1.2717, 4.535");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.4718, 0.8525, 1.6222, 2.8959, 4.1717", \
                            "0.4728, 0.8547, 1.6212, 2.8993, 4.1744", \
                            "0.4882, 0.8611, 1.6219, 2.9001, 4.1725", \
                            "0.5618, 0.9152, 1.664, 2.923, 4.1838");
                }
            }
        }
    }
    cell ("sweep5v_flop_ii") {
        area : 110.592;
        cell_leakage_power : 0.105749;
        leakage_power () {
            value : 0.0963944;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.161223;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.127827;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.0985608;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.0680007;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.160355;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.0679034;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.0657311;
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
            capacitance : 0.0106637;
            rise_capacitance : 0.0104973;
            fall_capacitance : 0.01083;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 22.05;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    values ("-0.0208412, 0.0132955, 0.432784, 3.2027");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    values ("0.282248, 0.341983, 0.777035, 3.56084");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0106131;
            rise_capacitance : 0.00970739;
            fall_capacitance : 0.0115188;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.0134573");
                }
                fall_power ("scalar") {
                    values ("0.0134967");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("0.161458, 1.3962, 7.37964");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("0.105957, 2.00231, 11.2529");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("-0.146322, -0.270582, -1.63086");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.64983, 22.05");
                    values ("-0.0857747, -1.73173, -10.356");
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
                    values ("0.826933, 0.878426, 0.970799, 1.11321, 1.25081", \
                            "0.88931, 0.940948, 1.03242, 1.17663, 1.31346", \
                            "1.41634, 1.47147, 1.56528, 1.71243, 1.85247", \
                            "4.50791, 4.59148, 4.7099, 4.87333, 5.02095");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.789913, 0.87462, 1.03364, 1.28857, 1.54077", \
                            "0.863137, 0.94658, 1.10515, 1.36095, 1.61359", \
                            "1.54167, 1.63408, 1.79811, 2.05543, 2.30715", \
                            "5.48618, 5.68778, 6.02011, 6.48589, 6.89665");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.4838, 0.5685, 0.727, 0.9839, 1.2382", \
                            "0.664565, 0.749665, 0.908265, 1.16536, 1.41986", \
                            "1.54359, 1.63659, 1.79949, 2.05989, 2.31629", \
                            "5.3397, 5.4982, 5.7094, 6.0021, 6.2763");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.572033, 0.687033, 0.900133, 1.24373, 1.58463", \
                            "0.763058, 0.878258, 1.09076, 1.43496, 1.77646", \
                            "1.77908, 1.91238, 2.14208, 2.49478, 2.83908", \
                            "6.6541, 6.9077, 7.3316, 7.9298, 8.4602");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.1252, 0.2247, 0.4325, 0.7826, 1.1337", \
                            "0.1262, 0.2257, 0.433, 0.7822, 1.1335", \
                            "0.1462, 0.2357, 0.4373, 0.7845, 1.1371", \
                            "0.2326, 0.3034, 0.4735, 0.8021, 1.1504");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.604138, 3.64983, 22.05");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.1587, 0.2476, 0.4293, 0.7394, 1.0509", \
                            "0.1598, 0.2485, 0.4294, 0.7392, 1.0513", \
                            "0.2039, 0.2946, 0.4647, 0.7586, 1.0633", \
                            "0.4072, 0.5602, 0.8177, 1.1906, 1.5339");
                }
            }
        }
    }
}
