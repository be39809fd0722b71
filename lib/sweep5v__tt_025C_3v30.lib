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
    default_max_transition : 18.084;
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
        index_1 ("0.1, 0.565499, 3.19789, 18.084");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    lu_table_template ("constraint_template") {
        variable_1 : "related_pin_transition";
        index_1 ("0.1, 3.19789, 18.084");
    }
    power_lut_template ("output_energy_template") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.565499, 3.19789, 18.084");
        index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
    }
    power_lut_template ("input_energy_template") {
        variable_1 : "input_transition_time";
        index_1 ("0.1, 0.565499, 3.19789, 18.084");
    }
    cell ("sweep5v_flop_r") {
        area : 132.71;
        cell_leakage_power : 0.0361182;
        leakage_power () {
            value : 0.0359165;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.0480877;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.0480877;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.0359165;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.0241491;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.0366453;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.0359934;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.0241497;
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
            capacitance : 0.0120483;
            rise_capacitance : 0.0120515;
            fall_capacitance : 0.0120451;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 18.084;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.565499, 3.19789, 18.084");
                    values ("-0.0087768, -0.00956428, 0.0440976, 0.409621");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.565499, 3.19789, 18.084");
                    values ("0.108683, 0.11284, 0.170727, 0.535905");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00732147;
            rise_capacitance : 0.00731482;
            fall_capacitance : 0.00732813;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.00835706");
                }
                fall_power ("scalar") {
                    values ("0.00833982");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.19789, 18.084");
                    values ("-0.0100912, 0, -0.995176");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.19789, 18.084");
                    values ("0.146322, 1.8864, 9.98607");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 3.19789, 18.084");
                    values ("0.035319, 0.332894, 4.08365");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 3.19789, 18.084");
                    values ("-0.105957, -1.85614, -9.88312");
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
                    values ("0.262351, 0.260503, 0.261655, 0.268958, 0.280343", \
                            "0.269355, 0.268046, 0.269683, 0.277509, 0.288411", \
                            "0.373139, 0.37177, 0.373734, 0.380645, 0.390274", \
                            "0.967046, 0.964419, 0.967395, 0.981111, 0.999784");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.565499, 3.19789, 18.084");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.237036, 0.23705, 0.23795, 0.240139, 0.243216", \
                            "0.24888, 0.247278, 0.248346, 0.250676, 0.25373", \
                            "0.404511, 0.394011, 0.389255, 0.389172, 0.391224", \
                            "1.19168, 1.18485, 1.1782, 1.17553, 1.1781");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.565499, 3.19789, 18.084");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.57467, 0.67765, 0.87749, 1.21189, 1.54694", \
                            "0.73878, 0.84232, 1.04272, 1.37752, 1.71209", \
                            "1.4755, 1.58, 1.7805, 2.1143, 2.4488", \
                            "4.3426, 4.4583, 4.6649, 5.0067, 5.3477");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.565499, 3.19789, 18.084");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.3119, 0.37955, 0.48597, 0.64115, 0.78962", \
                            "0.46183, 0.53107, 0.63873, 0.79427, 0.9426", \
                            "1.03741, 1.12229, 1.24744, 1.41463, 1.56602", \
                            "3.2258, 3.3572, 3.55, 3.7917, 3.9938");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.565499, 3.19789, 18.084");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.14978, 0.28186, 0.5618, 1.03646, 1.51455", \
                            "0.14917, 0.28155, 0.56131, 1.0372, 1.51739", \
                            "0.1561, 0.2858, 0.563, 1.0383, 1.5183", \
                            "0.1915, 0.3168, 0.5853, 1.0585, 1.5405");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.565499, 3.19789, 18.084");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.09999, 0.15819, 0.26504, 0.44384, 0.62666", \
                            "0.11213, 0.16651, 0.26965, 0.44578, 0.62804", \
                            "0.1851, 0.23726, 0.33059, 0.48937, 0.65912", \
                            "0.3556, 0.4335, 0.5484, 0.7092, 0.8664");
                }
            }
        }
    }
}
