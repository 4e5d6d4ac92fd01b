/* A small library with made-up values for the Liberty writer tests */
library (made_up) {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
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
