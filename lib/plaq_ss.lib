/* PLAQ slices at ss (1.6 V, 100 C), written by plaq.views.liberty from build/charz/ss.json. */
/* Rise delays run from 50% to 50% and fall delays from 20% to 20% of the supply. A Z to 0 output starts at the */
/* residual of the old high rail with the datum at its setup limit, so it never crosses 50%. Slews are 20-80% */
/* rising and 30-10% falling. Setup is the larger of the measured limit and zero. A disable arc's transition */
/* is the falling PC's, which the released rail follows until it floats, and it holds the measured edge alone: */
/* 1 to Z for a slice's old high rail, 0 to Z for a ROM bit's bitline. A setup with no fall_constraint */
/* has no side state in which a late-falling old rail changes the datum. The rise_power of an output is the */
/* net energy that PC gives over the cycle in which that output rises from the opposite datum, in pJ, its */
/* load included. No fall_power is given, so a toggle counts once. */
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
  power_lut_template (plaq_power) {
    variable_1 : input_transition_time;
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
          values ("0.32545, 1.8534, 7.6907", \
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
          values ("0.078, 0.10262, 0.1729, 0.40819", \
                  "0.28317, 0.31441, 0.22361, 0.3946", \
                  "0.15257, 0.16873, 0.21214, 0.31999", \
                  "0.14226, 0.15976, 0.20099, 0.2832", \
                  "0.14271, 0.16272, 0.20685, 0.29269");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.867, 2.9635, 3.2911, 4.0736", \
                  "2.4866, 2.5826, 2.8391, 3.5258", \
                  "1.8414, 1.9539, 2.1304, 2.5731", \
                  "0.9933, 0.83165, 0.49345, 0.39407", \
                  "2.0631, 1.8038, 1.1841, 0.6287");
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
      internal_power () {
        related_pin : "PC";
        rise_power (plaq_power) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.011646, 0.017866, 0.040308, 0.10562", \
                  "0.0080857, 0.012858, 0.032322, 0.09309", \
                  "0.0062846, 0.0095311, 0.023401, 0.074957", \
                  "0.0053915, 0.0079237, 0.018092, 0.054845", \
                  "0.0050877, 0.0074287, 0.016592, 0.048297");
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
                  "0.73575, 0.86616, 1.1713, 1.6836", \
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
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.8648, 2.9623, 3.2907, 4.0734", \
                  "2.4689, 2.5731, 2.836, 3.5249", \
                  "1.8039, 1.9266, 2.116, 2.5683", \
                  "0.98008, 0.82014, 0.4862, 0.39028", \
                  "2.0395, 1.7846, 1.1724, 0.6231");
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
      internal_power () {
        related_pin : "PC";
        rise_power (plaq_power) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.011507, 0.017726, 0.040168, 0.10548", \
                  "0.007974, 0.01274, 0.032192, 0.092957", \
                  "0.0061943, 0.0094437, 0.023305, 0.074836", \
                  "0.0053126, 0.0078517, 0.01802, 0.054758", \
                  "0.0050144, 0.0073625, 0.016527, 0.048222");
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
      capacitance : 0.000677445;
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
      capacitance : 0.000748082;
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
          values ("0.33148, 1.8704, 7.6907", \
                  "0.54486, 2.1514, 7.9097", \
                  "-0.17845, 1.7956, 7.388");
        }
      }
    }
    pin (B) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000846355;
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
          values ("-5.5541, 1.4432, 5.6023", \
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
          values ("0.3556, 1.9388, 7.9573", \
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
      capacitance : 0.00537905;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00581288;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.17368, 0.22167, 0.38705, 0.85431", \
                  "0.40123, 0.45792, 0.62284, 1.0961", \
                  "0.80772, 0.92743, 1.2255, 1.7571", \
                  "1.482, 1.7346, 2.337, 3.3514", \
                  "1.9107, 2.2766, 3.1329, 4.5352");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.15844, 0.22054, 0.43666, 1.0525", \
                  "0.20287, 0.24007, 0.42292, 1.0409", \
                  "0.56409, 0.58132, 0.67947, 1.0675", \
                  "2.1641, 2.0167, 1.7946, 1.985", \
                  "4.0245, 3.7836, 3.2743, 3.0642");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.0926, 1.2251, 1.6867, 2.79", \
                  "1.0387, 1.1425, 1.4083, 2.2085", \
                  "0.34095, 0.40909, 0.58752, 0.96545", \
                  "0.31424, 0.37318, 0.52359, 0.81119", \
                  "0.30656, 0.3617, 0.50386, 0.77601");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.12952, 0.17219, 0.32053, 0.74304", \
                  "0.12881, 0.17106, 0.31578, 0.73652", \
                  "0.22317, 0.26026, 0.38059, 1.2547", \
                  "0.18224, 0.20704, 0.27607, 0.44286", \
                  "0.18287, 0.21127, 0.28069, 0.43258");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.9037, 2.9951, 3.3191, 4.0942", \
                  "2.5331, 2.6131, 2.8628, 3.5458", \
                  "1.9098, 1.9889, 2.1481, 2.5884", \
                  "0.99614, 0.82892, 0.49072, 0.40168", \
                  "2.0297, 1.7948, 1.1775, 0.6311");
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
      internal_power () {
        related_pin : "PC";
        rise_power (plaq_power) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.014421, 0.020801, 0.043696, 0.11015", \
                  "0.010302, 0.015462, 0.035676, 0.097633", \
                  "0.0077005, 0.011152, 0.025753, 0.079431", \
                  "0.0064653, 0.0090905, 0.019543, 0.057374", \
                  "0.006072, 0.0084802, 0.017831, 0.050176");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00428376;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1735, 0.21763, 0.38222, 0.84973", \
                  "0.41114, 0.46206, 0.61832, 1.0915", \
                  "0.85427, 0.96058, 1.2325, 1.753", \
                  "1.6159, 1.837, 2.3895, 3.3453", \
                  "2.1221, 2.4389, 3.2226, 4.5535");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.15772, 0.21494, 0.43388, 1.0499", \
                  "0.21741, 0.25177, 0.42096, 1.0381", \
                  "0.58313, 0.60486, 0.70109, 1.0665", \
                  "2.1329, 2.0007, 1.8171, 1.9882", \
                  "3.9572, 3.74, 3.2711, 3.1131");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.0902, 1.2226, 1.6843, 2.7885", \
                  "1.038, 1.1412, 1.4071, 2.207", \
                  "0.33823, 0.40682, 0.58586, 0.96381", \
                  "0.31269, 0.37178, 0.52263, 0.81055", \
                  "0.30572, 0.36075, 0.5031, 0.77549");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.12994, 0.17243, 0.32081, 0.74327", \
                  "0.12927, 0.1715, 0.316, 0.73663", \
                  "0.21984, 0.25704, 0.37799, 1.2538", \
                  "0.17993, 0.2055, 0.27493, 0.44165", \
                  "0.1798, 0.20928, 0.27937, 0.43152");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.8979, 2.9904, 3.3157, 4.0922", \
                  "2.5156, 2.6023, 2.8573, 3.543", \
                  "1.8736, 1.9624, 2.1333, 2.5822", \
                  "0.98867, 0.82227, 0.4852, 0.39733", \
                  "2.0148, 1.783, 1.1694, 0.6259");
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
      internal_power () {
        related_pin : "PC";
        rise_power (plaq_power) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.015913, 0.022258, 0.044916, 0.11048", \
                  "0.011438, 0.016614, 0.036603, 0.097723", \
                  "0.0086154, 0.012152, 0.026718, 0.079226", \
                  "0.0072463, 0.0099535, 0.020487, 0.057936", \
                  "0.0068723, 0.0093548, 0.018797, 0.051003");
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
      capacitance : 0.000932012;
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
          values ("0.27721, 1.6995, 6.9798", \
                  "-7.4862, 1.5462, 6.7201", \
                  "-21.121, -18.583, -15.917");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00093407;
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
          values ("-6.3802, -3.6667, -7.6667", \
                  "-8.1227, -5.25, -9.25", \
                  "-21.576, -18.583, -15.917");
        }
      }
    }
    pin (B) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00190595;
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
          values ("0.31942, 1.8875, 7.7796", \
                  "0.21149, 2.0583, 7.8084", \
                  "-20.514, 1.3825, 7.0814");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00194625;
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
      capacitance : 0.00612511;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00447939;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.19295, 0.24241, 0.41086, 0.88218", \
                  "0.42446, 0.47766, 0.64404, 1.1215", \
                  "0.86775, 0.9759, 1.2573, 1.7794", \
                  "1.6309, 1.8521, 2.4097, 3.3917", \
                  "2.1383, 2.4548, 3.2415, 4.5938");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1826, 0.24552, 0.46336, 1.0813", \
                  "0.22421, 0.26357, 0.44878, 1.069", \
                  "0.58739, 0.60828, 0.70182, 1.0937", \
                  "2.1325, 1.9975, 1.8101, 2.0091", \
                  "3.96, 3.7391, 3.2598, 3.0889");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1296, 1.2637, 1.7267, 2.8188", \
                  "0.96801, 1.0953, 1.375, 2.1917", \
                  "0.37845, 0.43712, 0.60259, 0.97065", \
                  "0.35858, 0.40806, 0.54634, 0.82469", \
                  "0.3537, 0.39926, 0.52836, 0.79158");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.15806, 0.20028, 0.34919, 0.77105", \
                  "0.14787, 0.1944, 0.33756, 0.75811", \
                  "0.17269, 0.21466, 0.33741, 1.2295", \
                  "0.15123, 0.18294, 0.25875, 0.43352", \
                  "0.14962, 0.18493, 0.2639, 0.42492");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.9118, 3.0033, 3.3274, 4.1002", \
                  "2.5349, 2.6142, 2.8662, 3.5503", \
                  "1.9173, 1.9919, 2.1502, 2.591", \
                  "0.98792, 0.8236, 0.49201, 0.40585", \
                  "2.018, 1.7849, 1.1758, 0.6348");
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
      internal_power () {
        related_pin : "PC";
        rise_power (plaq_power) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.017178, 0.023653, 0.046734, 0.11345", \
                  "0.012427, 0.01781, 0.038342, 0.10067", \
                  "0.0092816, 0.01289, 0.027865, 0.082092", \
                  "0.0078189, 0.010542, 0.02118, 0.059347", \
                  "0.0074247, 0.0099145, 0.019409, 0.051988");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.0043099;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.17687, 0.22639, 0.39532, 0.86785", \
                  "0.40865, 0.46364, 0.6291, 1.1066", \
                  "0.8416, 0.95305, 1.2395, 1.7655", \
                  "1.5841, 1.8127, 2.3812, 3.3717", \
                  "2.0747, 2.402, 3.2047, 4.569");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.17796, 0.24139, 0.45984, 1.0783", \
                  "0.23838, 0.27189, 0.44849, 1.0655", \
                  "0.62997, 0.64049, 0.72091, 1.0977", \
                  "2.2401, 2.0833, 1.8602, 2.0334", \
                  "4.1182, 3.8632, 3.3373, 3.126");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.128, 1.2629, 1.7289, 2.8348", \
                  "1.0949, 1.1844, 1.444, 2.2413", \
                  "0.39356, 0.45033, 0.61241, 0.9813", \
                  "0.36779, 0.41572, 0.5511, 0.82702", \
                  "0.3626, 0.40667, 0.53291, 0.79362");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.15811, 0.20018, 0.34856, 0.77085", \
                  "0.15766, 0.19927, 0.34198, 0.76093", \
                  "0.17946, 0.21961, 0.34751, 1.2527", \
                  "0.14986, 0.1802, 0.25838, 0.43564", \
                  "0.14786, 0.18108, 0.26157, 0.42536");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.905, 2.9994, 3.3256, 4.0992", \
                  "2.4786, 2.5808, 2.854, 3.5466", \
                  "1.786, 1.8912, 2.093, 2.5712", \
                  "0.92998, 0.77337, 0.46076, 0.38974", \
                  "1.9229, 1.7021, 1.1242, 0.61");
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
      internal_power () {
        related_pin : "PC";
        rise_power (plaq_power) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.016018, 0.022472, 0.04556, 0.11237", \
                  "0.011508, 0.016726, 0.037117, 0.099501", \
                  "0.0087967, 0.012284, 0.026959, 0.080852", \
                  "0.0075326, 0.010183, 0.020639, 0.058488", \
                  "0.0071949, 0.0096246, 0.018975, 0.051308");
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
      capacitance : 0.000888962;
    }
    pin (BL) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000438433;
      max_capacitance : 0.03;
      function : "0";
      three_state : "!WL";
      timing () {
        related_pin : "WL";
        timing_type : three_state_enable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.065944, 0.097806, 0.2002, 0.49357", \
                  "0.16178, 0.24766, 0.4145, 0.71552", \
                  "0.25, 0.43932, 0.78056, 1.2916", \
                  "0.17909, 0.6051, 1.3144, 2.3007", \
                  "-0.073614, 0.5659, 1.593, 2.9653");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.011662, 0.020253, 0.059357, 0.17111", \
                  "0.030213, 0.041699, 0.070824, 0.17116", \
                  "0.07349, 0.090339, 0.13219, 0.21724", \
                  "0.1797, 0.20487, 0.26533, 0.38625", \
                  "0.28241, 0.31236, 0.38467, 0.52799");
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
      }
    }
    pin (BL_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000438432;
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
      capacitance : 0.000888962;
    }
    pin (BL) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000438432;
      max_capacitance : 0.03;
      function : "0";
      three_state : "1";
    }
    pin (BL_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000438432;
      max_capacitance : 0.03;
      function : "0";
      three_state : "!WL";
      timing () {
        related_pin : "WL";
        timing_type : three_state_enable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.065944, 0.097806, 0.2002, 0.49357", \
                  "0.16178, 0.24766, 0.4145, 0.71552", \
                  "0.25, 0.43932, 0.78056, 1.2916", \
                  "0.17909, 0.6051, 1.3144, 2.3007", \
                  "-0.073614, 0.5659, 1.593, 2.9653");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.011662, 0.020253, 0.059357, 0.17111", \
                  "0.030213, 0.041699, 0.070824, 0.17116", \
                  "0.07349, 0.090339, 0.13219, 0.21724", \
                  "0.1797, 0.20487, 0.26533, 0.38625", \
                  "0.28241, 0.31236, 0.38467, 0.52799");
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
      }
    }
  }
}
