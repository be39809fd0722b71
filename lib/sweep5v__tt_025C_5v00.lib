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
    default_max_transition : 6.848;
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
        cell_leakage_power : 0.129215;
        leakage_power () {
            value : 0.128763;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.16079;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.159895;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.128759;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.0980865;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.161295;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.0980421;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.0980867;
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
            capacitance : 0.0114519;
            rise_capacitance : 0.0114549;
            fall_capacitance : 0.011449;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 6.848;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.409124, 1.67382, 6.848");
                    values ("-0.0289761, -0.00926955, 0.156346, 0.919478");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.409124, 1.67382, 6.848");
                    values ("0.254335, 0.286282, 0.462996, 1.23279");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00874825;
            rise_capacitance : 0.00874742;
            fall_capacitance : 0.00874909;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.0267542");
                }
                fall_power ("scalar") {
                    values ("0.0266822");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 1.67382, 6.848");
                    values ("0.0100912, -0.167357, -1.08995");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 1.67382, 6.848");
                    values ("0.116048, 0.836784, 3.23778");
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
                    values ("-0.0807292, -0.791141, -3.14161");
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
                    values ("0.67881, 0.67066, 0.673757, 0.701266, 0.738129", \
                            "0.72759, 0.72026, 0.724238, 0.751755, 0.788311", \
                            "1.06391, 1.05464, 1.05657, 1.07612, 1.108", \
                            "2.38093, 2.36672, 2.36899, 2.40649, 2.45689");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.409124, 1.67382, 6.848");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.620083, 0.605772, 0.604073, 0.614952, 0.631657", \
                            "0.710793, 0.68975, 0.683507, 0.691531, 0.706658", \
                            "1.21753, 1.18219, 1.15459, 1.14596, 1.15215", \
                            "2.96433, 2.9542, 2.93649, 2.92783, 2.93307");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.409124, 1.67382, 6.848");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.37352, 0.4427, 0.57682, 0.80326, 1.03128", \
                            "0.4861, 0.55555, 0.68985, 0.91641, 1.14426", \
                            "0.89403, 0.96341, 1.09669, 1.3211, 1.54716", \
                            "2.0971, 2.1694, 2.3058, 2.5345, 2.7638");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.409124, 1.67382, 6.848");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.23468, 0.28772, 0.37259, 0.49741, 0.61681", \
                            "0.33079, 0.38397, 0.46861, 0.59318, 0.7121", \
                            "0.64321, 0.70445, 0.79722, 0.92716, 1.04784", \
                            "1.52551, 1.61225, 1.73986, 1.90655, 2.05239");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.409124, 1.67382, 6.848");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.10657, 0.20009, 0.39498, 0.73154, 1.06848", \
                            "0.10652, 0.1998, 0.39474, 0.73123, 1.06801", \
                            "0.11, 0.20255, 0.39669, 0.73197, 1.06803", \
                            "0.1289, 0.2176, 0.4106, 0.745, 1.0864");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.409124, 1.67382, 6.848");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.08255, 0.12638, 0.21128, 0.35328, 0.49853", \
                            "0.09334, 0.1347, 0.21549, 0.35508, 0.49927", \
                            "0.14735, 0.18594, 0.25779, 0.38581, 0.52104", \
                            "0.257, 0.31134, 0.39177, 0.51528, 0.6421");
                }
            }
        }
    }
}
