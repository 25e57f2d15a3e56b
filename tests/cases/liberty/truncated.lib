/* cut off inside a delay table */
library (truncated) {
  time_unit : "1ns";
  cell (register) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (delay) {
          index_1 ("0.1, 2");
          index_2 ("0.001, 0.01, 0.03");
          values ("0.1, 0.2, 0.3", \
