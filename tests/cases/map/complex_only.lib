/* Artificial test library with a single complex cell, timing values are placeholders */
library (map_complex_only) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";

  cell (sky130_fd_sc_hd__o2bb2ai_1) {
    area : 9.0;
    pin (A1_N) {
      direction : input;
      capacitance : 0.003;
    }
    pin (A2_N) {
      direction : input;
      capacitance : 0.003;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.003;
    }
    pin (B2) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "(!B1&!B2) | (A1_N&A2_N)";
      timing () {
        related_pin : "A1_N";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.300"); }
        cell_fall (scalar) { values ("0.300"); }
        rise_transition (scalar) { values ("0.100"); }
        fall_transition (scalar) { values ("0.100"); }
      }
      timing () {
        related_pin : "A2_N";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.300"); }
        cell_fall (scalar) { values ("0.300"); }
        rise_transition (scalar) { values ("0.100"); }
        fall_transition (scalar) { values ("0.100"); }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.300"); }
        cell_fall (scalar) { values ("0.300"); }
        rise_transition (scalar) { values ("0.100"); }
        fall_transition (scalar) { values ("0.100"); }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.300"); }
        cell_fall (scalar) { values ("0.300"); }
        rise_transition (scalar) { values ("0.100"); }
        fall_transition (scalar) { values ("0.100"); }
      }
    }
  }
}
