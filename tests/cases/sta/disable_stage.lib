/* A bitline stage's measured release of BL and BL_N in cell_fall alone, the table of the 1 to Z edge. */
library (disable_stage) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (plaq_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2, 6");
    index_2 ("0.001, 0.01");
  }
  cell (plaq_bitline_x2) {
    pin (BL) {
      direction : inout;
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("2, 6");
          index_2 ("0.001, 0.01");
          values ("1.52, 1.61", \
                  "1.9, 2.05");
        }
      }
    }
    pin (BL_N) {
      direction : inout;
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("2, 6");
          index_2 ("0.001, 0.01");
          values ("1.51, 1.6", \
                  "1.88, 2.02");
        }
      }
    }
  }
}
