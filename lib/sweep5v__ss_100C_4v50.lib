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
    default_max_transition : 9.161;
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
        cell_leakage_power : 1.39015;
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
            value : 1.92464;
            when : "CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.972869;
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
            capacitance : 0.0113423;
            rise_capacitance : 0.0113481;
            fall_capacitance : 0.0113366;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 9.161;
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.1, 0.450797, 2.03218, 9.161");
                    values ("-0.0227297, -0.0167973, 0.0825391, 0.615997");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.1, 0.450797, 2.03218, 9.161");
                    values ("0.204193, 0.218312, 0.327145, 0.865898");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0087848;
            rise_capacitance : 0.00877662;
            fall_capacitance : 0.00879298;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.0221584");
                }
                fall_power ("scalar") {
                    values ("0.0222504");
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
                    values ("0.146322, 1.08113, 4.49307");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 2.03218, 9.161");
                    values ("0.0252279, 0.507804, 4.27534");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 2.03218, 9.161");
                    values ("-0.0958659, -1.00742, -4.37431");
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
                    values ("0.536532, 0.529151, 0.529536, 0.548067, 0.575625", \
                            "0.555743, 0.549302, 0.551026, 0.569168, 0.597291", \
                            "0.763838, 0.756415, 0.756772, 0.771276, 0.795454", \
                            "1.69366, 1.68151, 1.68132, 1.70573, 1.74364");
                }
                fall_power ("output_energy_template") {
                    index_1 ("0.1, 0.450797, 2.03218, 9.161");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.492803, 0.482874, 0.481268, 0.487528, 0.498284", \
                            "0.532282, 0.519352, 0.516145, 0.52185, 0.531898", \
                            "0.856881, 0.829669, 0.809806, 0.804947, 0.808659", \
                            "2.10908, 2.0964, 2.07983, 2.07163, 2.0747");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.450797, 2.03218, 9.161");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.50214, 0.59519, 0.77196, 1.06874, 1.36737", \
                            "0.62264, 0.71609, 0.89381, 1.19065, 1.4891", \
                            "1.11869, 1.2125, 1.38909, 1.68406, 1.98059", \
                            "2.6351, 2.734, 2.9159, 3.2176, 3.5199");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.450797, 2.03218, 9.161");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.31112, 0.38157, 0.49357, 0.65671, 0.81163", \
                            "0.41786, 0.48811, 0.59979, 0.7627, 0.91748", \
                            "0.79476, 0.87515, 0.99753, 1.16758, 1.32469", \
                            "1.89872, 2.01484, 2.18711, 2.40906, 2.60062");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.450797, 2.03218, 9.161");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.14705, 0.27126, 0.53028, 0.97719, 1.42589", \
                            "0.14653, 0.27093, 0.52942, 0.97458, 1.42242", \
                            "0.15064, 0.27434, 0.53118, 0.97542, 1.42654", \
                            "0.179, 0.2977, 0.5532, 0.9983, 1.4509");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.450797, 2.03218, 9.161");
                    index_2 ("0.005, 0.02, 0.05, 0.1, 0.15");
                    values ("0.1108, 0.17015, 0.28377, 0.47238, 0.66442", \
                            "0.12039, 0.17635, 0.28662, 0.47362, 0.66506", \
                            "0.18788, 0.24016, 0.3385, 0.50984, 0.69213", \
                            "0.33768, 0.40896, 0.51559, 0.68164, 0.8497");
                }
            }
        }
    }
}
