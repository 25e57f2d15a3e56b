/* Three-state register whose disable arc has a different number in each delay table, so the edge */
/* that OpenSTA reads from each table can be told apart. */
library (disable_edges) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  cell (edge_register) {
    ff (IQ, IQN) {
      clocked_on : "PC";
      next_state : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (scalar) { values ("1.0"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("2.0"); }
        fall_transition (scalar) { values ("0.2"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_rise (scalar) { values ("3.0"); }
        rise_transition (scalar) { values ("0.3"); }
        cell_fall (scalar) { values ("4.0"); }
        fall_transition (scalar) { values ("0.4"); }
      }
    }
  }
}
