/* The measured release of each output in the table that OpenSTA reads for its edge. */
library (disable_matched) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (plaq_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2, 6");
    index_2 ("0.001, 0.01");
  }
  cell (plaq_buf_x1) {
    pin (Y) {
      direction : output;
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_rise (plaq_delay) {
          index_1 ("2, 6");
          index_2 ("0.001, 0.01");
          values ("0.5, 0.6", \
                  "0.7, 0.8");
        }
        cell_fall (plaq_delay) {
          index_1 ("2, 6");
          index_2 ("0.001, 0.01");
          values ("1.109, 1.2822", \
                  "-0.42962, -0.98568");
        }
      }
    }
  }
  cell (plaq_rombit0) {
    pin (BL) {
      direction : output;
      three_state : "!WL";
      timing () {
        related_pin : "WL";
        timing_type : three_state_disable;
        cell_rise (plaq_delay) {
          index_1 ("2, 6");
          index_2 ("0.001, 0.01");
          values ("0.215, 0.215", \
                  "0.804, 0.804");
        }
        cell_fall (plaq_delay) {
          index_1 ("2, 6");
          index_2 ("0.001, 0.01");
          values ("3.1, 3.1", \
                  "3.2, 3.2");
        }
      }
    }
  }
}
