/* PLAQ slices at ss (1.6 V, 100 C), written by plaq.views.liberty from build/charz/ss.json. */
/* Rise delays run from 50% to 50% and fall delays from 20% to 20% of the supply. A Z to 0 output starts at the */
/* residual of the old high rail with the datum at its setup limit, so it never crosses 50%. Slews are 20-80% */
/* rising and 30-10% falling. Setup is the larger of the measured limit and zero. A disable arc's transition */
/* is the falling PC's, which the released rail follows until it floats. A setup with no fall_constraint */
/* has no side state in which a late-falling old rail changes the datum. */
library (plaq_ss) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 1.6;
  voltage_map (VPWR, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.6);
  voltage_map (VNB, 0);
  operating_conditions (ss) {
    process : 1;
    temperature : 100;
    voltage : 1.6;
  }
  default_operating_conditions : ss;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  input_threshold_pct_fall : 20;
  output_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 30;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  lu_table_template (plaq_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.6, 2, 6, 10");
    index_2 ("0.001, 0.003, 0.01, 0.03");
  }
  lu_table_template (plaq_constraint) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.1, 2, 10");
    index_2 ("0.1, 1, 5");
  }
  cell (plaq_buf_x1) {
    area : 15.0144;
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    ff (IQ, IQN) {
      clocked_on : "PC";
      next_state : "A";
    }
    pin (A) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000776791;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("0, 0, 0", \
                  "0, 0, 0", \
                  "0, 0, 0");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("10.217, 10.217, 10.217", \
                  "14.333, 14.333, 14.333", \
                  "38.333, 38.333, 38.333");
        }
        fall_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("0.32545, 1.8534, 7.674", \
                  "0.54486, 2.1281, 7.9097", \
                  "-0.026693, 1.7956, 7.388");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000786031;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("0, 0, 0", \
                  "0, 0, 0", \
                  "0, 0, 0");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("10.217, 10.217, 10.217", \
                  "14.333, 14.333, 14.333", \
                  "38.333, 38.333, 38.333");
        }
        fall_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("0.32545, 1.8363, 7.6018", \
                  "0.51455, 2.1048, 7.859", \
                  "-0.17845, 1.7956, 7.388");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00443088;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.0029366;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1405, 0.18345, 0.33167, 0.75102", \
                  "0.36178, 0.42164, 0.57544, 0.99708", \
                  "0.73766, 0.86775, 1.1725, 1.6844", \
                  "1.3496, 1.6294, 2.2613, 3.2723", \
                  "1.7251, 2.1329, 3.037, 4.4515");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.11744, 0.17437, 0.37283, 0.93933", \
                  "0.19525, 0.22395, 0.3782, 0.935", \
                  "0.58661, 0.58866, 0.68044, 1.0193", \
                  "2.2627, 2.0941, 1.8299, 2.0046", \
                  "4.1696, 3.8953, 3.3483, 3.1006");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.66675, 0.72103, 0.84436, 1.1013", \
                  "0.28921, 0.41569, 0.64361, 0.93097", \
                  "0.18241, 0.23799, 0.37255, 0.61652", \
                  "0.17662, 0.22818, 0.35168, 0.57371", \
                  "0.1727, 0.2215, 0.33923, 0.55155");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.078, 0.10262, 0.1729, 0.40818", \
                  "0.28317, 0.31441, 0.22361, 0.3946", \
                  "0.15257, 0.16874, 0.21214, 0.31999", \
                  "0.14225, 0.15976, 0.20099, 0.2832", \
                  "0.14271, 0.16272, 0.20685, 0.29269");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.867, 2.9635, 3.2911, 4.0736", \
                  "2.4866, 2.5826, 2.8391, 3.5259", \
                  "1.8414, 1.9539, 2.1304, 2.5731", \
                  "0.99329, 0.83165, 0.49345, 0.39407", \
                  "2.063, 1.8037, 1.1841, 0.6287");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1, 0.1, 0.1, 0.1", \
                  "0.6, 0.6, 0.6, 0.6", \
                  "2, 2, 2, 2", \
                  "6, 6, 6, 6", \
                  "10, 10, 10, 10");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.867, 2.9635, 3.2911, 4.0736", \
                  "2.4866, 2.5826, 2.8391, 3.5259", \
                  "1.8414, 1.9539, 2.1304, 2.5731", \
                  "0.99329, 0.83165, 0.49345, 0.39407", \
                  "2.063, 1.8037, 1.1841, 0.6287");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1, 0.1, 0.1, 0.1", \
                  "0.6, 0.6, 0.6, 0.6", \
                  "2, 2, 2, 2", \
                  "6, 6, 6, 6", \
                  "10, 10, 10, 10");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00295956;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.13954, 0.1825, 0.33071, 0.75006", \
                  "0.36062, 0.42066, 0.57456, 0.99616", \
                  "0.73574, 0.86616, 1.1713, 1.6836", \
                  "1.3464, 1.6267, 2.2595, 3.2711", \
                  "1.7209, 2.1295, 3.0347, 4.45");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.11735, 0.17431, 0.37281, 0.9393", \
                  "0.19627, 0.22467, 0.37839, 0.93496", \
                  "0.58955, 0.59071, 0.68168, 1.0198", \
                  "2.269, 2.0991, 1.8327, 2.0059", \
                  "4.1784, 3.9023, 3.3525, 3.1026");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.66668, 0.72101, 0.84455, 1.1018", \
                  "0.29474, 0.42091, 0.645, 0.93152", \
                  "0.18251, 0.23806, 0.37256, 0.61649", \
                  "0.17657, 0.22807, 0.35151, 0.57355", \
                  "0.17282, 0.22145, 0.33906, 0.55138");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.07799, 0.1026, 0.17294, 0.40845", \
                  "0.28631, 0.31518, 0.22219, 0.39498", \
                  "0.15331, 0.16916, 0.21238, 0.32011", \
                  "0.14264, 0.16001, 0.20113, 0.28326", \
                  "0.14288, 0.16285, 0.20693, 0.29274");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.8648, 2.9623, 3.2907, 4.0734", \
                  "2.4689, 2.5731, 2.836, 3.5249", \
                  "1.8039, 1.9266, 2.116, 2.5683", \
                  "0.98007, 0.82013, 0.4862, 0.39028", \
                  "2.0394, 1.7846, 1.1724, 0.6231");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1, 0.1, 0.1, 0.1", \
                  "0.6, 0.6, 0.6, 0.6", \
                  "2, 2, 2, 2", \
                  "6, 6, 6, 6", \
                  "10, 10, 10, 10");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.8648, 2.9623, 3.2907, 4.0734", \
                  "2.4689, 2.5731, 2.836, 3.5249", \
                  "1.8039, 1.9266, 2.116, 2.5683", \
                  "0.98007, 0.82013, 0.4862, 0.39028", \
                  "2.0394, 1.7846, 1.1724, 0.6231");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1, 0.1, 0.1, 0.1", \
                  "0.6, 0.6, 0.6, 0.6", \
                  "2, 2, 2, 2", \
                  "6, 6, 6, 6", \
                  "10, 10, 10, 10");
        }
      }
    }
  }
  cell (plaq_and2_x1) {
    area : 22.5216;
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    ff (IQ, IQN) {
      clocked_on : "PC";
      next_state : "A & B";
    }
    pin (A) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000677491;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("0, 0, 0.2356", \
                  "0, 0, 0", \
                  "0, 0, 0");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("10.217, 10.217, 10.217", \
                  "14.333, 14.333, 14.333", \
                  "38.333, 38.333, 38.333");
        }
        fall_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("0.3556, 1.9217, 7.8851", \
                  "0.60547, 2.2212, 8.1121", \
                  "0.12507, 1.9333, 7.6947");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000748077;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("0, 0, 0.2356", \
                  "0, 0, 0", \
                  "0, 0, 0");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("10.217, 10.217, 10.217", \
                  "14.333, 14.333, 14.333", \
                  "38.333, 38.333, 38.333");
        }
        fall_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("0.33148, 1.8704, 7.674", \
                  "0.54486, 2.1514, 7.9097", \
                  "-0.17845, 1.7956, 7.388");
        }
      }
    }
    pin (B) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000846311;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("0, 0, 0", \
                  "0, 0, 0", \
                  "0, 0, 0");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("10.217, 10.217, 10.217", \
                  "14.333, 14.333, 14.333", \
                  "38.333, 38.333, 38.333");
        }
        fall_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("-5.5299, 1.4432, 5.6245", \
                  "0.15088, 1.8022, 6.9732", \
                  "-0.63372, 1.3825, 6.7747");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000723748;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("0, 0, 0", \
                  "0, 0, 0", \
                  "0, 0, 0");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("10.217, 10.217, 10.217", \
                  "14.333, 14.333, 14.333", \
                  "38.333, 38.333, 38.333");
        }
        fall_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("0.3556, 1.9388, 7.9462", \
                  "0.51455, 2.1048, 7.7831", \
                  "-1.8478, 1.1071, 6.4681");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00537541;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00581018;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.17369, 0.22168, 0.38706, 0.85432", \
                  "0.40124, 0.45793, 0.62285, 1.0961", \
                  "0.80773, 0.92744, 1.2255, 1.7571", \
                  "1.482, 1.7346, 2.337, 3.3514", \
                  "1.9108, 2.2767, 3.1329, 4.5352");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.15845, 0.22054, 0.43666, 1.0525", \
                  "0.20287, 0.24007, 0.42293, 1.0409", \
                  "0.56408, 0.58132, 0.67947, 1.0676", \
                  "2.1641, 2.0167, 1.7945, 1.985", \
                  "4.0244, 3.7836, 3.2743, 3.0642");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.0926, 1.2251, 1.6867, 2.7901", \
                  "1.0387, 1.1426, 1.4083, 2.2085", \
                  "0.34097, 0.4091, 0.58753, 0.96545", \
                  "0.31425, 0.3732, 0.5236, 0.8112", \
                  "0.30658, 0.36172, 0.50387, 0.77602");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.12957, 0.17224, 0.32057, 0.74308", \
                  "0.12885, 0.1711, 0.31582, 0.73657", \
                  "0.22313, 0.26023, 0.38057, 1.2547", \
                  "0.18222, 0.20701, 0.27605, 0.44285", \
                  "0.18285, 0.21126, 0.28067, 0.43257");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.9037, 2.9951, 3.3192, 4.0942", \
                  "2.533, 2.6131, 2.8628, 3.5459", \
                  "1.9098, 1.9889, 2.1482, 2.5884", \
                  "0.9961, 0.82894, 0.49078, 0.40171", \
                  "2.0296, 1.7948, 1.1774, 0.6312");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1, 0.1, 0.1, 0.1", \
                  "0.6, 0.6, 0.6, 0.6", \
                  "2, 2, 2, 2", \
                  "6, 6, 6, 6", \
                  "10, 10, 10, 10");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.9037, 2.9951, 3.3192, 4.0942", \
                  "2.533, 2.6131, 2.8628, 3.5459", \
                  "1.9098, 1.9889, 2.1482, 2.5884", \
                  "0.9961, 0.82894, 0.49078, 0.40171", \
                  "2.0296, 1.7948, 1.1774, 0.6312");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1, 0.1, 0.1, 0.1", \
                  "0.6, 0.6, 0.6, 0.6", \
                  "2, 2, 2, 2", \
                  "6, 6, 6, 6", \
                  "10, 10, 10, 10");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00428281;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.17341, 0.21753, 0.38226, 0.84977", \
                  "0.41103, 0.46196, 0.61836, 1.0915", \
                  "0.85402, 0.96037, 1.2323, 1.753", \
                  "1.6153, 1.8366, 2.3892, 3.3454", \
                  "2.1213, 2.4383, 3.2221, 4.5533");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.15767, 0.21489, 0.43396, 1.05", \
                  "0.21745, 0.25177, 0.42102, 1.0382", \
                  "0.58329, 0.60497, 0.70116, 1.0666", \
                  "2.1335, 2.0012, 1.8173, 1.9882", \
                  "3.9581, 3.7407, 3.2715, 3.1132");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.0902, 1.2226, 1.6844, 2.7885", \
                  "1.0381, 1.1412, 1.4072, 2.2071", \
                  "0.3383, 0.40689, 0.58591, 0.96385", \
                  "0.31276, 0.37184, 0.52267, 0.81058", \
                  "0.3058, 0.36081, 0.50315, 0.77552");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.12993, 0.17242, 0.32081, 0.74327", \
                  "0.12927, 0.17149, 0.316, 0.73663", \
                  "0.2198, 0.25701, 0.37798, 1.2538", \
                  "0.17987, 0.20545, 0.2749, 0.44164", \
                  "0.17975, 0.20923, 0.27934, 0.4315");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.898, 2.9904, 3.3157, 4.0922", \
                  "2.5157, 2.6024, 2.8574, 3.543", \
                  "1.8737, 1.9625, 2.1333, 2.5822", \
                  "0.9885, 0.8222, 0.48511, 0.39734", \
                  "2.0143, 1.7829, 1.1694, 0.6259");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1, 0.1, 0.1, 0.1", \
                  "0.6, 0.6, 0.6, 0.6", \
                  "2, 2, 2, 2", \
                  "6, 6, 6, 6", \
                  "10, 10, 10, 10");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.898, 2.9904, 3.3157, 4.0922", \
                  "2.5157, 2.6024, 2.8574, 3.543", \
                  "1.8737, 1.9625, 2.1333, 2.5822", \
                  "0.9885, 0.8222, 0.48511, 0.39734", \
                  "2.0143, 1.7829, 1.1694, 0.6259");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1, 0.1, 0.1, 0.1", \
                  "0.6, 0.6, 0.6, 0.6", \
                  "2, 2, 2, 2", \
                  "6, 6, 6, 6", \
                  "10, 10, 10, 10");
        }
      }
    }
  }
  cell (plaq_xor2_x1) {
    area : 30.0288;
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    ff (IQ, IQN) {
      clocked_on : "PC";
      next_state : "A ^ B";
    }
    pin (A) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000931999;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("0, 0, 0", \
                  "0, 0, 0", \
                  "0, 0, 0");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("10.217, 10.217, 10.217", \
                  "14.333, 14.333, 14.333", \
                  "38.333, 38.333, 38.333");
        }
        fall_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("0.27721, 1.7081, 7.002", \
                  "-7.4256, 1.5695, 6.7454", \
                  "-20.969, -18.583, -15.917");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000934053;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("0, 0, 0", \
                  "0, 0, 0", \
                  "0, 0, 0");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("10.217, 10.217, 10.217", \
                  "14.333, 14.333, 14.333", \
                  "38.333, 38.333, 38.333");
        }
        fall_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("-6.3742, -3.6667, -7.6667", \
                  "-8.1227, -5.25, -9.25", \
                  "-21.576, -18.583, -15.917");
        }
      }
    }
    pin (B) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00190651;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("0, 0, 0.31885", \
                  "0, 0, 0", \
                  "0, 0, 0");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("10.217, 10.217, 10.217", \
                  "14.333, 14.333, 14.333", \
                  "38.333, 38.333, 38.333");
        }
        fall_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("0.31339, 1.879, 7.7407", \
                  "0.15088, 2.035, 7.7831", \
                  "-20.514, 1.3825, 6.9281");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00194634;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("0, 0, 0.31128", \
                  "0, 0, 0", \
                  "0, 0, 0");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("10.217, 10.217, 10.217", \
                  "14.333, 14.333, 14.333", \
                  "38.333, 38.333, 38.333");
        }
        fall_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("0.38575, 2.0243, 8.2683", \
                  "0.66608, 2.291, 8.3905", \
                  "0.27682, 2.2087, 7.848");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00607583;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.0044895;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.19285, 0.24236, 0.41092, 0.88234", \
                  "0.4242, 0.47743, 0.64383, 1.1214", \
                  "0.86742, 0.97559, 1.2571, 1.7792", \
                  "1.6306, 1.8518, 2.4094, 3.3915", \
                  "2.1381, 2.4546, 3.2413, 4.5935");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.18294, 0.24588, 0.46376, 1.0818", \
                  "0.22483, 0.26409, 0.44913, 1.0693", \
                  "0.58875, 0.60935, 0.70254, 1.0941", \
                  "2.1347, 1.9992, 1.8115, 2.0099", \
                  "3.9628, 3.7413, 3.2613, 3.0899");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1303, 1.2645, 1.7273, 2.8185", \
                  "0.93918, 1.0822, 1.3693, 2.1885", \
                  "0.3788, 0.43732, 0.60267, 0.97065", \
                  "0.35897, 0.40843, 0.54666, 0.82493", \
                  "0.35386, 0.39948, 0.52864, 0.79183");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.15831, 0.2006, 0.34945, 0.77129", \
                  "0.14311, 0.19342, 0.33741, 0.75799", \
                  "0.17182, 0.21374, 0.33634, 1.2276", \
                  "0.15116, 0.18271, 0.25858, 0.43346", \
                  "0.14972, 0.1849, 0.26378, 0.42488");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.9083, 3.0012, 3.3265, 4.0997", \
                  "2.5112, 2.5982, 2.8591, 3.5479", \
                  "1.8726, 1.9586, 2.1316, 2.5837", \
                  "0.97404, 0.81651, 0.48991, 0.40482", \
                  "1.9887, 1.7687, 1.1714, 0.6335");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1, 0.1, 0.1, 0.1", \
                  "0.6, 0.6, 0.6, 0.6", \
                  "2, 2, 2, 2", \
                  "6, 6, 6, 6", \
                  "10, 10, 10, 10");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.9083, 3.0012, 3.3265, 4.0997", \
                  "2.5112, 2.5982, 2.8591, 3.5479", \
                  "1.8726, 1.9586, 2.1316, 2.5837", \
                  "0.97404, 0.81651, 0.48991, 0.40482", \
                  "1.9887, 1.7687, 1.1714, 0.6335");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1, 0.1, 0.1, 0.1", \
                  "0.6, 0.6, 0.6, 0.6", \
                  "2, 2, 2, 2", \
                  "6, 6, 6, 6", \
                  "10, 10, 10, 10");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00432445;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.17588, 0.22537, 0.3943, 0.86686", \
                  "0.40768, 0.46269, 0.62805, 1.1055", \
                  "0.84032, 0.95188, 1.2384, 1.7645", \
                  "1.5825, 1.8112, 2.38, 3.3706", \
                  "2.0728, 2.4004, 3.2034, 4.5678");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.17808, 0.24154, 0.46003, 1.0785", \
                  "0.23966, 0.27284, 0.44888, 1.0656", \
                  "0.63291, 0.64303, 0.72249, 1.0984", \
                  "2.2458, 2.0879, 1.8634, 2.0352", \
                  "4.126, 3.8693, 3.3414, 3.1284");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1289, 1.2638, 1.7299, 2.8363", \
                  "1.096, 1.1854, 1.4453, 2.2427", \
                  "0.39527, 0.4518, 0.61351, 0.98241", \
                  "0.36912, 0.41692, 0.552, 0.82763", \
                  "0.36375, 0.40774, 0.53378, 0.79421");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.15829, 0.20048, 0.34876, 0.77111", \
                  "0.15791, 0.19952, 0.34227, 0.76113", \
                  "0.17874, 0.21868, 0.34684, 1.2521", \
                  "0.14957, 0.17986, 0.2582, 0.43567", \
                  "0.14777, 0.18061, 0.26117, 0.42531");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.8998, 2.9964, 3.3246, 4.0986", \
                  "2.4387, 2.5558, 2.8439, 3.5434", \
                  "1.7167, 1.8375, 2.06, 2.5591", \
                  "0.9077, 0.75717, 0.45191, 0.38496", \
                  "1.8794, 1.6705, 1.1087, 0.603");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1, 0.1, 0.1, 0.1", \
                  "0.6, 0.6, 0.6, 0.6", \
                  "2, 2, 2, 2", \
                  "6, 6, 6, 6", \
                  "10, 10, 10, 10");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.8998, 2.9964, 3.3246, 4.0986", \
                  "2.4387, 2.5558, 2.8439, 3.5434", \
                  "1.7167, 1.8375, 2.06, 2.5591", \
                  "0.9077, 0.75717, 0.45191, 0.38496", \
                  "1.8794, 1.6705, 1.1087, 0.603");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1, 0.1, 0.1, 0.1", \
                  "0.6, 0.6, 0.6, 0.6", \
                  "2, 2, 2, 2", \
                  "6, 6, 6, 6", \
                  "10, 10, 10, 10");
        }
      }
    }
  }
  cell (plaq_rombit0) {
    area : 10.0096;
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pin (WL) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000879769;
    }
    pin (BL) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000439153;
      max_capacitance : 0.03;
      function : "0";
      three_state : "!WL";
      timing () {
        related_pin : "WL";
        timing_type : three_state_enable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.065959, 0.097817, 0.20021, 0.49358", \
                  "0.16182, 0.24768, 0.41451, 0.71553", \
                  "0.2501, 0.43937, 0.78058, 1.2916", \
                  "0.17931, 0.60521, 1.3145, 2.3007", \
                  "-0.073277, 0.56607, 1.5931, 2.9654");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.011666, 0.020257, 0.059361, 0.17112", \
                  "0.030211, 0.041705, 0.070826, 0.17116", \
                  "0.07349, 0.090341, 0.1322, 0.21725", \
                  "0.1797, 0.20488, 0.26534, 0.38625", \
                  "0.28242, 0.31237, 0.38468, 0.52798");
        }
      }
      timing () {
        related_pin : "WL";
        timing_type : three_state_disable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("-0.12383, -0.12383, -0.12383, -0.12383", \
                  "-0.74325, -0.74325, -0.74325, -0.74325", \
                  "-2.4776, -2.4776, -2.4776, -2.4776", \
                  "-7.4334, -7.4334, -7.4334, -7.4334", \
                  "-12.389, -12.389, -12.389, -12.389");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1, 0.1, 0.1, 0.1", \
                  "0.6, 0.6, 0.6, 0.6", \
                  "2, 2, 2, 2", \
                  "6, 6, 6, 6", \
                  "10, 10, 10, 10");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("-0.12383, -0.12383, -0.12383, -0.12383", \
                  "-0.74325, -0.74325, -0.74325, -0.74325", \
                  "-2.4776, -2.4776, -2.4776, -2.4776", \
                  "-7.4334, -7.4334, -7.4334, -7.4334", \
                  "-12.389, -12.389, -12.389, -12.389");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1, 0.1, 0.1, 0.1", \
                  "0.6, 0.6, 0.6, 0.6", \
                  "2, 2, 2, 2", \
                  "6, 6, 6, 6", \
                  "10, 10, 10, 10");
        }
      }
    }
    pin (BL_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000439152;
      max_capacitance : 0.03;
      function : "0";
      three_state : "1";
    }
  }
  cell (plaq_rombit1) {
    area : 10.0096;
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pin (WL) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000879769;
    }
    pin (BL) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000439152;
      max_capacitance : 0.03;
      function : "0";
      three_state : "1";
    }
    pin (BL_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000439152;
      max_capacitance : 0.03;
      function : "0";
      three_state : "!WL";
      timing () {
        related_pin : "WL";
        timing_type : three_state_enable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.065959, 0.097817, 0.20021, 0.49358", \
                  "0.16182, 0.24768, 0.41451, 0.71553", \
                  "0.2501, 0.43937, 0.78058, 1.2916", \
                  "0.17931, 0.60521, 1.3145, 2.3007", \
                  "-0.073277, 0.56607, 1.5931, 2.9654");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.011666, 0.020257, 0.059361, 0.17112", \
                  "0.030211, 0.041705, 0.070826, 0.17116", \
                  "0.07349, 0.090341, 0.1322, 0.21725", \
                  "0.1797, 0.20488, 0.26534, 0.38625", \
                  "0.28242, 0.31237, 0.38468, 0.52798");
        }
      }
      timing () {
        related_pin : "WL";
        timing_type : three_state_disable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("-0.12383, -0.12383, -0.12383, -0.12383", \
                  "-0.74325, -0.74325, -0.74325, -0.74325", \
                  "-2.4776, -2.4776, -2.4776, -2.4776", \
                  "-7.4334, -7.4334, -7.4334, -7.4334", \
                  "-12.389, -12.389, -12.389, -12.389");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1, 0.1, 0.1, 0.1", \
                  "0.6, 0.6, 0.6, 0.6", \
                  "2, 2, 2, 2", \
                  "6, 6, 6, 6", \
                  "10, 10, 10, 10");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("-0.12383, -0.12383, -0.12383, -0.12383", \
                  "-0.74325, -0.74325, -0.74325, -0.74325", \
                  "-2.4776, -2.4776, -2.4776, -2.4776", \
                  "-7.4334, -7.4334, -7.4334, -7.4334", \
                  "-12.389, -12.389, -12.389, -12.389");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1, 0.1, 0.1, 0.1", \
                  "0.6, 0.6, 0.6, 0.6", \
                  "2, 2, 2, 2", \
                  "6, 6, 6, 6", \
                  "10, 10, 10, 10");
        }
      }
    }
  }
}
