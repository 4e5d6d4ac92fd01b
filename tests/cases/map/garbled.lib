/* Artificial test library with a broken group, timing values are placeholders */
library (map_garbled) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);

  cell (sky130_fd_sc_hd__inv_1 {
    area : 3.0;
    pin (A) {
      direction : input
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (scalar) { values ("0.100"); }
        cell_fall (scalar) { values ("0.100");
      }
    }
  }
