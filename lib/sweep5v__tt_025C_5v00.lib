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
    default_max_transition : 1.56;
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
        index_1 ("0.1, 0.373155, 1.39245, 5.196");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    lu_table_template ("constraint_template") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.1, 1.39245, 5.196");
        index_2 ("0.1, 1.39245, 5.196");
    }
    power_lut_template ("output_energy_template") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.373155, 1.39245, 5.196");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    power_lut_template ("input_energy_template") {
        variable_1 : "input_transition_time";
        index_1 ("0.1, 0.373155, 1.39245, 5.196");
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
            max_transition : 5.196;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.373155, 1.39245, 5.196");
                    values ("-0.0289413, -0.0128187, 0.116879, 0.672089");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.373155, 1.39245, 5.196");
                    values ("0.254333, 0.281719, 0.422539, 0.984063");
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
                    index_1 ("0.1, 1.39245, 5.196");
                    index_2 ("0.1, 1.39245, 5.196");
                    values ("0.0100911, 0.0121947, -0.450443", \
                            "-0.286576, -0.121536, -0.40978", \
                            "-1.06635, -0.686382, -0.773711");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1.39245, 5.196");
                    index_2 ("0.1, 1.39245, 5.196");
                    values ("0.116048, 0.548763, 1.65469", \
                            "0.0365842, 0.707768, 2.18208", \
                            "-0.459635, 0.399536, 2.46787");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1.39245, 5.196");
                    index_2 ("0.1, 1.39245, 5.196");
                    values ("0.0252279, 0.341453, 1.48003", \
                            "0.310966, 0.414652, 1.89523", \
                            "1.07555, 0.922006, 2.58793");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1.39245, 5.196");
                    index_2 ("0.1, 1.39245, 5.196");
                    values ("-0.0807292, -0.310966, -0.8825", \
                            "0.121947, -0.657724, -1.37276", \
                            "1.12151, 0.143423, -2.40117");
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
                    index_1 ("0.1, 0.373155, 1.39245, 5.196");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.678752, 0.670576, 0.673632, 0.701076, 0.738181", \
                            "0.719536, 0.711929, 0.716231, 0.743703, 0.780455", \
                            "0.988716, 0.980113, 0.980968, 1.00327, 1.03336", \
                            "1.96865, 1.95562, 1.95847, 1.99382, 2.04151");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.373155, 1.39245, 5.196");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.620358, 0.605659, 0.604092, 0.614904, 0.631677", \
                            "0.69673, 0.677168, 0.671742, 0.680171, 0.695522", \
                            "1.10924, 1.0738, 1.04766, 1.04146, 1.04777", \
                            "2.43329, 2.41471, 2.39039, 2.37896, 2.38377");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.373155, 1.39245, 5.196");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.3735, 0.4427, 0.5767, 0.8032, 1.0313", \
                            "0.472035, 0.541435, 0.675935, 0.902435, 1.13043", \
                            "0.813529, 0.882829, 1.01633, 1.24093, 1.46743", \
                            "1.7424, 1.8138, 1.9493, 2.1768, 2.4049");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.373155, 1.39245, 5.196");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.234933, 0.287733, 0.372633, 0.497433, 0.616833", \
                            "0.320286, 0.373086, 0.457686, 0.582086, 0.700986", \
                            "0.582227, 0.641127, 0.731327, 0.859327, 0.978727", \
                            "1.2703, 1.3503, 1.4691, 1.6258, 1.7636");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.373155, 1.39245, 5.196");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.1066, 0.2, 0.395, 0.7313, 1.068", \
                            "0.1064, 0.1998, 0.3954, 0.7312, 1.0657", \
                            "0.1088, 0.2016, 0.3964, 0.7317, 1.0676", \
                            "0.1239, 0.2131, 0.408, 0.743, 1.0818");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.373155, 1.39245, 5.196");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.0826, 0.1264, 0.2113, 0.3532, 0.4985", \
                            "0.0918, 0.1331, 0.2147, 0.3544, 0.4991", \
                            "0.1367, 0.175, 0.2476, 0.3775, 0.5149", \
                            "0.2312, 0.2811, 0.3571, 0.4784, 0.606");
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
            max_transition : 1.56;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.249867, 0.624333, 1.56");
                    values ("-0.0478581, -0.0484836, -0.0488281, -0.0527001");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.249867, 0.624333, 1.56");
                    values ("0.0818935, 0.0818524, 0.0809606, 0.0824602");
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
                    index_1 ("0.1, 0.624333, 1.56");
                    index_2 ("0.1, 0.624333, 1.56");
                    values ("0.211914, 0.19153, 0.149609", \
                            "0.48156, 0.436525, 0.359663", \
                            "0.897656, 0.839214, 0.749609");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 0.624333, 1.56");
                    index_2 ("0.1, 0.624333, 1.56");
                    values ("0.111003, 0.306447, 0.573503", \
                            "0.098501, 0.359838, 0.666043", \
                            "-0.0935059, 0.253096, 0.786719");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 0.624333, 1.56");
                    index_2 ("0.1, 0.624333, 1.56");
                    values ("-0.0958659, -0.0328337, 0.105973", \
                            "-0.36117, -0.283151, -0.166511", \
                            "-0.592204, -0.499532, -0.35625");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 0.624333, 1.56");
                    index_2 ("0.1, 0.624333, 1.56");
                    values ("-0.0756836, -0.158696, -0.26805", \
                            "0, -0.300848, -0.552815", \
                            "0.274284, -0.093246, -0.682813");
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
                    index_1 ("0.1, 0.249867, 0.624333, 1.56");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.529133, 0.561729, 0.611802, 0.685657, 0.761442", \
                            "0.527854, 0.560647, 0.612061, 0.686969, 0.763181", \
                            "0.553546, 0.580373, 0.629444, 0.7045, 0.780802", \
                            "0.667772, 0.684978, 0.720157, 0.784572, 0.856544");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.249867, 0.624333, 1.56");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.710885, 0.839812, 1.06205, 1.41275, 1.75992", \
                            "0.717064, 0.844896, 1.07024, 1.4241, 1.77287", \
                            "0.768941, 0.895306, 1.12307, 1.48115, 1.8323", \
                            "0.922267, 1.05377, 1.28562, 1.64887, 2.00305");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.249867, 0.624333, 1.56");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.447, 0.651, 1.0271, 1.6307, 2.2259", \
                            "0.508401, 0.713401, 1.0911, 1.6958, 2.2915", \
                            "0.691101, 0.892501, 1.2692, 1.8743, 2.4703", \
                            "1.1703, 1.385, 1.7532, 2.3502, 2.9425");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.249867, 0.624333, 1.56");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.738033, 1.09693, 1.76813, 2.86183, 3.94953", \
                            "0.778789, 1.13679, 1.81159, 2.90969, 4.00009", \
                            "0.890312, 1.24611, 1.92311, 3.02541, 4.11841", \
                            "1.1235, 1.4925, 2.1749, 3.2817, 4.3776");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.249867, 0.624333, 1.56");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.3151, 0.5298, 0.944, 1.6179, 2.2894", \
                            "0.3156, 0.53, 0.944, 1.6182, 2.2888", \
                            "0.3217, 0.5324, 0.9445, 1.6193, 2.2892", \
                            "0.4412, 0.5983, 0.9586, 1.6194, 2.2892");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.249867, 0.624333, 1.56");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.4718, 0.8525, 1.6222, 2.8959, 4.1717", \
                            "0.4726, 0.8529, 1.6208, 2.8993, 4.1727", \
                            "0.4737, 0.8548, 1.6214, 2.901, 4.1746", \
                            "0.4948, 0.8657, 1.6247, 2.8988, 4.1734");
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
            max_transition : 18.084;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.565499, 3.19789, 18.084");
                    values ("-0.0208412, 0.00904981, 0.367036, 2.60116");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.565499, 3.19789, 18.084");
                    values ("0.282248, 0.33677, 0.710314, 2.95826");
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
                    index_1 ("0.1, 3.19789, 18.084");
                    index_2 ("0.1, 3.19789, 18.084");
                    values ("0.161458, -0.105933, -2.12555", \
                            "1.44523, 1.25088, -0.532849", \
                            "6.55377, 6.88264, 6.074");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.19789, 18.084");
                    index_2 ("0.1, 3.19789, 18.084");
                    values ("0.105957, 0.885297, 3.97556", \
                            "-0.340499, 1.77544, 5.86134", \
                            "-3.58194, -1.26552, 9.26543");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.19789, 18.084");
                    index_2 ("0.1, 3.19789, 18.084");
                    values ("-0.146322, 0.143766, 2.22395", \
                            "-0.862597, -0.272368, 2.24241", \
                            "-3.9362, -3.48572, -1.26971");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.19789, 18.084");
                    index_2 ("0.1, 3.19789, 18.084");
                    values ("-0.0857747, -0.83233, -3.83779", \
                            "0.658298, -1.52324, -5.83914", \
                            "4.68408, 2.37562, -8.51047");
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
                    index_1 ("0.1, 0.565499, 3.19789, 18.084");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.826933, 0.878426, 0.970799, 1.11321, 1.25081", \
                            "0.882927, 0.934361, 1.02638, 1.16936, 1.30682", \
                            "1.33754, 1.39222, 1.48609, 1.63229, 1.76869", \
                            "3.85266, 3.93103, 4.04419, 4.20263, 4.34867");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.565499, 3.19789, 18.084");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.789913, 0.87462, 1.03364, 1.28857, 1.54077", \
                            "0.854921, 0.939216, 1.09748, 1.35343, 1.6059", \
                            "1.43757, 1.52604, 1.68747, 1.94255, 2.19422", \
                            "4.64897, 4.83308, 5.13949, 5.57013, 5.95398");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.565499, 3.19789, 18.084");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.4838, 0.5685, 0.727, 0.9839, 1.2382", \
                            "0.650661, 0.735561, 0.894161, 1.15136, 1.40566", \
                            "1.42875, 1.52005, 1.68225, 1.94215, 2.19785", \
                            "4.5837, 4.7285, 4.9282, 5.213, 5.4833");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.565499, 3.19789, 18.084");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.572033, 0.687033, 0.900133, 1.24373, 1.58463", \
                            "0.747456, 0.863056, 1.07576, 1.41986, 1.76106", \
                            "1.63957, 1.76837, 1.99307, 2.34247, 2.68687", \
                            "5.6486, 5.884, 6.2772, 6.8357, 7.3328");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.565499, 3.19789, 18.084");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.1252, 0.2247, 0.4325, 0.7826, 1.1337", \
                            "0.126, 0.2254, 0.4326, 0.7828, 1.1339", \
                            "0.143, 0.2339, 0.4363, 0.7862, 1.1334", \
                            "0.2168, 0.2889, 0.4636, 0.7975, 1.1489");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.565499, 3.19789, 18.084");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.1587, 0.2476, 0.4293, 0.7394, 1.0509", \
                            "0.1595, 0.2482, 0.4296, 0.7391, 1.0512", \
                            "0.1954, 0.2839, 0.4552, 0.7536, 1.0609", \
                            "0.3736, 0.5177, 0.7615, 1.1198, 1.4492");
                }
            }
        }
    }
}
