/* the colon of timing_type on line 9 is missing */
library (garbled_line) {
  time_unit : "1ns";
  cell (register) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "PC";
        timing_type three_state_enable;
        cell_rise (scalar) { values ("1.0"); }
      }
    }
  }
}
