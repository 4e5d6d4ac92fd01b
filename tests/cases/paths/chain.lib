/* Fixture of tests/paths.test: a hand-made library whose table corners all differ, for the hand lookup of a path */
library (fixture) {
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
    lu_table_template (t3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell (inv) {
        area : 1;
        pin (A) { direction : input; capacitance : 0.0015; }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (t3) {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.003, 0.006");
                    values ("0.03217, 0.05031, 0.07752", \
                        "0.04485, 0.06355, 0.09160", \
                        "0.09240, 0.11320, 0.14440");
                }
                cell_fall (t3) {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.003, 0.006");
                    values ("0.02375, 0.03685, 0.05650", \
                        "0.03275, 0.04625, 0.06650", \
                        "0.06650, 0.08150, 0.10400");
                }
                rise_transition (t3) {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.003, 0.006");
                    values ("0.03059, 0.05877, 0.10104", \
                        "0.04895, 0.07785, 0.12120", \
                        "0.11780, 0.14940, 0.19680");
                }
                fall_transition (t3) {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.003, 0.006");
                    values ("0.02486, 0.04698, 0.08016", \
                        "0.04030, 0.06290, 0.09680", \
                        "0.09820, 0.12260, 0.15920");
                }
            }
        }
    }
    cell (nand2) {
        area : 2;
        pin (A) { direction : input; capacitance : 0.0021; }
        pin (B) { direction : input; capacitance : 0.0023; }
        pin (Y) {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (t3) {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.003, 0.006");
                    values ("0.04180, 0.06534, 0.10065", \
                        "0.05820, 0.08230, 0.11845", \
                        "0.11970, 0.14590, 0.18520");
                }
                cell_fall (t3) {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.003, 0.006");
                    values ("0.03086, 0.04786, 0.07336", \
                        "0.04250, 0.05990, 0.08600", \
                        "0.08615, 0.10505, 0.13340");
                }
                rise_transition (t3) {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.003, 0.006");
                    values ("0.03974, 0.07632, 0.13119", \
                        "0.06350, 0.10080, 0.15675", \
                        "0.15260, 0.19260, 0.25260");
                }
                fall_transition (t3) {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.003, 0.006");
                    values ("0.03230, 0.06102, 0.10410", \
                        "0.05230, 0.08150, 0.12530", \
                        "0.12730, 0.15830, 0.20480");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (t3) {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.003, 0.006");
                    values ("0.04661, 0.07285, 0.11221", \
                        "0.06488, 0.09167, 0.13187", \
                        "0.13335, 0.16225, 0.20560");
                }
                cell_fall (t3) {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.003, 0.006");
                    values ("0.03441, 0.05336, 0.08179", \
                        "0.04738, 0.06672, 0.09575", \
                        "0.09598, 0.11683, 0.14810");
                }
                rise_transition (t3) {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.003, 0.006");
                    values ("0.04432, 0.08510, 0.14627", \
                        "0.07078, 0.11227, 0.17453", \
                        "0.17000, 0.21420, 0.28050");
                }
                fall_transition (t3) {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.003, 0.006");
                    values ("0.03602, 0.06804, 0.11607", \
                        "0.05830, 0.09080, 0.13955", \
                        "0.14185, 0.17615, 0.22760");
                }
            }
        }
    }
}
