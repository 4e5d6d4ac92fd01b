/* Made-up ebufn_8 Z tables in the form actis liberty writes, for tests/tristate_check.test */
library (actis_fixture_tt_025C_1v80) {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions (tt_025C_1v80) {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : tt_025C_1v80;
    voltage_map (VPWR, 1.8);
    voltage_map (VPB, 1.8);
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);
    lu_table_template (delay_template_4x4) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3, 4");
    }
    cell (sky130_fd_sc_hd__ebufn_8) {
        area : 20.02;
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pg_pin (VNB) {
            pg_type : pwell;
            voltage_name : VNB;
        }
        pg_pin (VPB) {
            pg_type : nwell;
            voltage_name : VPB;
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.0041;
            rise_capacitance : 0.0043;
            fall_capacitance : 0.0039;
        }
        pin (TE_B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.0102;
            rise_capacitance : 0.0111;
            fall_capacitance : 0.0093;
        }
        pin (Z) {
            direction : output;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            function : "A";
            three_state : "TE_B";
            capacitance : 0.0096;
            max_capacitance : 0.27;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_template_4x4) {
                    index_1 ("0.02, 0.1, 0.4, 1.2");
                    index_2 ("0.0105, 0.03, 0.09, 0.27");
                    values ("0.09937, 0.1443, 0.2824, 0.6968", \
                        "0.1163, 0.1623, 0.302, 0.716", \
                        "0.1796, 0.2273, 0.367, 0.7879", \
                        "0.3485, 0.396, 0.5419, 0.9796");
                }
                cell_fall (delay_template_4x4) {
                    index_1 ("0.02, 0.1, 0.4, 1.2");
                    index_2 ("0.0105, 0.03, 0.09, 0.27");
                    values ("0.1064, 0.1455, 0.2586, 0.5999", \
                        "0.121, 0.1573, 0.2738, 0.6164", \
                        "0.1733, 0.2101, 0.3252, 0.6757", \
                        "0.3081, 0.3492, 0.4687, 0.8292");
                }
                rise_transition (delay_template_4x4) {
                    index_1 ("0.02, 0.1, 0.4, 1.2");
                    index_2 ("0.0105, 0.03, 0.09, 0.27");
                    values ("0.05159, 0.1121, 0.2984, 0.8571", \
                        "0.05576, 0.1166, 0.3038, 0.8654", \
                        "0.07139, 0.1334, 0.3242, 0.8966", \
                        "0.1131, 0.1782, 0.3786, 0.9798");
                }
                fall_transition (delay_template_4x4) {
                    index_1 ("0.02, 0.1, 0.4, 1.2");
                    index_2 ("0.0105, 0.03, 0.09, 0.27");
                    values ("0.04103, 0.08789, 0.2321, 0.6646", \
                        "0.04436, 0.09145, 0.2363, 0.6711", \
                        "0.05683, 0.1048, 0.2524, 0.6952", \
                        "0.09009, 0.1404, 0.2952, 0.7596");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : negative_unate;
                timing_type : three_state_enable;
                cell_rise (delay_template_4x4) {
                    index_1 ("0.02, 0.1, 0.4, 1.2");
                    index_2 ("0.0105, 0.03, 0.09, 0.27");
                    values ("0.08208, 0.1309, 0.281, 0.7315", \
                        "0.09739, 0.1464, 0.2972, 0.7495", \
                        "0.1548, 0.2046, 0.3577, 0.817", \
                        "0.3079, 0.3597, 0.519, 0.9971");
                }
                cell_fall (delay_template_4x4) {
                    index_1 ("0.02, 0.1, 0.4, 1.2");
                    index_2 ("0.0105, 0.03, 0.09, 0.27");
                    values ("0.08802, 0.1271, 0.2472, 0.6075", \
                        "0.1001, 0.1393, 0.2599, 0.6217", \
                        "0.1454, 0.1852, 0.3076, 0.6748", \
                        "0.2663, 0.3076, 0.4348, 0.8164");
                }
                rise_transition (delay_template_4x4) {
                    index_1 ("0.02, 0.1, 0.4, 1.2");
                    index_2 ("0.0105, 0.03, 0.09, 0.27");
                    values ("0.0559, 0.1203, 0.3186, 0.9134", \
                        "0.06088, 0.1257, 0.325, 0.9229", \
                        "0.07957, 0.1456, 0.3489, 0.9588", \
                        "0.1294, 0.1989, 0.4128, 1.054");
                }
                fall_transition (delay_template_4x4) {
                    index_1 ("0.02, 0.1, 0.4, 1.2");
                    index_2 ("0.0105, 0.03, 0.09, 0.27");
                    values ("0.04524, 0.096, 0.2522, 0.7208", \
                        "0.04898, 0.1, 0.257, 0.7281", \
                        "0.06301, 0.115, 0.2751, 0.7554", \
                        "0.1004, 0.1551, 0.3234, 0.8281");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : positive_unate;
                timing_type : three_state_disable;
                cell_rise (delay_template_4x4) {
                    index_1 ("0.02, 0.1, 0.4, 1.2");
                    index_2 ("0.0105, 0.03, 0.09, 0.27");
                    values ("0.0398, 0.0398, 0.0398, 0.0398", \
                        "0.035, 0.035, 0.035, 0.035", \
                        "0.017, 0.017, 0.017, 0.017", \
                        "-0.031, -0.031, -0.031, -0.031");
                }
                cell_fall (delay_template_4x4) {
                    index_1 ("0.02, 0.1, 0.4, 1.2");
                    index_2 ("0.0105, 0.03, 0.09, 0.27");
                    values ("0.034, 0.034, 0.034, 0.034", \
                        "0.03, 0.03, 0.03, 0.03", \
                        "0.015, 0.015, 0.015, 0.015", \
                        "-0.025, -0.025, -0.025, -0.025");
                }
                rise_transition (scalar) {
                    values ("0");
                }
                fall_transition (scalar) {
                    values ("0");
                }
            }
        }
    }
}
