/* Two small cells with made-up values, for the header reader tests */
library ("case_lib") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "case_typical";
    operating_conditions ("case_typical") {
        voltage : 1.5;
        process : 1.0;
        temperature : 40.0;
    }
    lu_table_template ("del_1_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    power_lut_template ("power_1_3_2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0200000000, 0.1000000000, 0.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0125000000, 0.0250000000", \
            "0.0000000000, 0.0625000000, 0.1250000000", \
            "0.0000000000, 0.3125000000, 0.6250000000");
    }
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 40.000000000;
    nom_voltage : 1.5000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_lower_threshold_pct_rise : 10.000000000;
    slew_upper_threshold_pct_fall : 90.000000000;
    slew_upper_threshold_pct_rise : 90.000000000;

    cell ("case__nand2") {
        area : 3.0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0021000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            internal_power () {
                related_pin : "A";
                fall_power ("power_1_3_2") {
                    index_1("0.0200000000, 0.1000000000, 0.5000000000");
                    index_2("0.0005000000, 0.0040000000");
                    values("0.001, 0.002", \
                        "0.003, 0.004", \
                        "0.005, 0.006");
                }
            }
            timing () {
                related_pin : "A";
                cell_fall ("del_1_3_2") {
                    index_1("0.0200000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0040000000");
                    values("0.011, 0.021", \
                        "0.031, 0.041", \
                        "0.051, 0.061");
                }
                cell_rise ("del_1_3_2") {
                    index_1("0.0200000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0040000000");
                    values("0.012, 0.022", \
                        "0.032, 0.042", \
                        "0.052, 0.062");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "B";
                fall_transition ("del_1_3_2") {
                    index_1("0.0200000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0040000000");
                    values("0.013, 0.023", \
                        "0.033, 0.043", \
                        "0.053, 0.063");
                }
                rise_transition ("del_1_3_2") {
                    index_1("0.0200000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0040000000");
                    values("0.014, 0.024", \
                        "0.034, 0.044", \
                        "0.054, 0.064");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("case__ebufn") {
        area : 5.0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pin ("A") {
            capacitance : 0.0030000000;
            direction : "input";
        }
        pin ("TE_B") {
            capacitance : 0.0040000000;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 0.0050000000;
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_1_3_2") {
                    index_1("0.0200000000, 0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0035000000");
                    values("0.01, 0.02", "0.03, 0.04", "0.05, 0.06");
                }
            }
            timing () {
                related_pin : "A";
                cell_rise ("del_1_3_2") {
                    index_1("0.0200000000, 0.1000000000, 0.5000000000");
                    index_2("0.0060000000, 0.0090000000");
                    values("0.11, 0.21", "0.31, 0.41", "0.51, 0.61");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "TE_B";
                cell_fall ("del_1_3_2") {
                    index_1("0.0200000000, 0.1000000000, 0.5000000000");
                    index_2("0.0060000000, 0.0090000000");
                    values("0.12, 0.22", "0.32, 0.42", "0.52, 0.62");
                }
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                related_pin : "TE_B";
                cell_rise ("del_1_3_2") {
                    index_1("0.0200000000, 0.1000000000, 0.5000000000");
                    index_2("0.0060000000, 0.0090000000");
                    values("0.13, 0.23", "0.33, 0.43", "0.53, 0.63");
                }
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
}
