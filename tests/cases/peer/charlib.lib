/* Made-up values on a 3 x 3 grid, as CharLib writes a table (names in capitals, slews as the
   time of its full-swing ramp, 1.25 times the Liberty slew), for the peer comparison tests */
library (case_charlib) {
  time_unit : "1ns";
  capacitive_load_unit : "1pF";
  cell (CASE__INV) {
    area : 0;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template_3x3) {
          index_1 ("0.0125, 0.625, 1.875");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.021000, 0.049000, 0.420000", \
            "0.084000, 0.121000, 0.451000", \
            "0.190000, 0.257600, 0.574000");
        }
      }
    }
  }
}
