/* A small library with made-up values for the Liberty writer tests */
library (made_up) {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    default_cell_leakage_power : 0.5;
    default_fanout_load : 2.0;
    default_inout_pin_cap : 0.003;
    default_input_pin_cap : 0.004;
    default_max_transition : 9.0;
    default_output_pin_cap : 0.005;
    default_leakage_power_density : 0.25;
    default_operating_conditions : "typical";
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_lower_threshold_pct_fall : 10.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_upper_threshold_pct_fall : 90.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.1, 1.0");
        index_2("0.0, 0.5, 1.0");
        values("0.0, 0.0625, 0.125", \
            "0.0, 0.625, 1.25");
    }
    cell ("made_up__inv") {
        area : 1.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.001;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("tmpl") {
                    index_1("0.1, 1.0");
                    index_2("0.001, 0.01");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                cell_fall ("tmpl") {
                    index_1("0.1, 1.0");
                    index_2("0.001, 0.01");
                    values("0.1, 0.2", "0.3, 0.4");
                }
            }
        }
    }
    cell ("made_up__buf") {
        area : 1.5;
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
        }
    }
    cell ("made_up__and2") {
        area : 1.75;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B)";
        }
    }
    cell ("made_up__ebuf") {
        area : 2.0;
        pin ("A") {
            direction : "input";
        }
        pin ("TE_B") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
        }
    }
}
