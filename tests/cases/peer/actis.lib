/* Made-up values on a 4 x 3 grid, as ACTIS writes a direct table, for the peer comparison tests */
library (case_actis) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell (case__inv) {
        pin (A) {
            direction : input;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (case_4x3) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.020, 0.050, 0.400", \
                        "0.030, 0.060, 0.410", \
                        "0.080, 0.110, 0.460", \
                        "0.200, 0.230, 0.580");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "A";
                cell_rise (case_4x3) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("1, 1, 1", "1, 1, 1", "1, 1, 1", "1, 1, 1");
                }
            }
        }
    }
}
