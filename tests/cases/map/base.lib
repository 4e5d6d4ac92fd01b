/* Artificial test library, timing values are placeholders */
library (map_base) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  default_max_transition : 1.0;

  cell (sky130_fd_sc_hd__inv_1) {
    area : 3.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.100"); }
        cell_fall (scalar) { values ("0.100"); }
        rise_transition (scalar) { values ("0.050"); }
        fall_transition (scalar) { values ("0.050"); }
      }
    }
  }
  cell (sky130_fd_sc_hd__buf_1) {
    area : 4.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.200"); }
        cell_fall (scalar) { values ("0.200"); }
        rise_transition (scalar) { values ("0.050"); }
        fall_transition (scalar) { values ("0.050"); }
      }
    }
  }
  cell (sky130_fd_sc_hd__nand2_1) {
    area : 4.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.100"); }
        cell_fall (scalar) { values ("0.100"); }
        rise_transition (scalar) { values ("0.050"); }
        fall_transition (scalar) { values ("0.050"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.100"); }
        cell_fall (scalar) { values ("0.100"); }
        rise_transition (scalar) { values ("0.050"); }
        fall_transition (scalar) { values ("0.050"); }
      }
    }
  }
}
