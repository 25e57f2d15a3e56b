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
      capacitance : 0.000784227;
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
          values ("0.33751, 1.8875, 7.7962", \
                  "0.57516, 2.1746, 8.0362", \
                  "0.27682, 1.9333, 7.5413");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000786497;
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
          values ("0.33148, 1.8704, 7.7351", \
                  "0.54486, 2.1514, 7.9856", \
                  "0.12507, 1.9333, 7.5413");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00466572;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00306872;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.14495, 0.188, 0.33644, 0.7562", \
                  "0.36832, 0.42696, 0.57999, 1.0021", \
                  "0.7509, 0.87828, 1.1795, 1.6889", \
                  "1.3758, 1.6499, 2.2742, 3.28", \
                  "1.7625, 2.1613, 3.0545, 4.4617");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.12235, 0.1792, 0.3776, 0.94407", \
                  "0.19588, 0.22538, 0.38178, 0.93974", \
                  "0.58041, 0.58675, 0.68031, 1.0218", \
                  "2.2407, 2.0773, 1.8234, 2.0038", \
                  "4.137, 3.8704, 3.3339, 3.0979");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.67452, 0.72695, 0.84731, 1.1037", \
                  "0.3068, 0.43064, 0.64837, 0.93356", \
                  "0.18593, 0.24093, 0.37464, 0.61791", \
                  "0.17942, 0.23055, 0.35336, 0.57481", \
                  "0.17549, 0.22382, 0.34081, 0.55259");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.08458, 0.10666, 0.17632, 0.41182", \
                  "0.29556, 0.31986, 0.22325, 0.39826", \
                  "0.15494, 0.17044, 0.21391, 0.3213", \
                  "0.14438, 0.16123, 0.20196, 0.28384", \
                  "0.14495, 0.16426, 0.20784, 0.29332");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.8676, 2.9656, 3.2944, 4.0764", \
                  "2.49, 2.5853, 2.8423, 3.5288", \
                  "1.8429, 1.9549, 2.1327, 2.5757", \
                  "0.96914, 0.81761, 0.49067, 0.39551", \
                  "2.0251, 1.7789, 1.1762, 0.6289");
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
          values ("0.012252, 0.01849, 0.040971, 0.10634", \
                  "0.0085813, 0.013406, 0.032952, 0.093782", \
                  "0.0066491, 0.0099246, 0.023888, 0.075591", \
                  "0.0056816, 0.0082271, 0.018441, 0.055303", \
                  "0.0053506, 0.0077023, 0.016899, 0.048682");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.0030857;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.14483, 0.18784, 0.3362, 0.75587", \
                  "0.36835, 0.42692, 0.57986, 1.0019", \
                  "0.75131, 0.8785, 1.1795, 1.6888", \
                  "1.377, 1.6507, 2.2745, 3.2801", \
                  "1.7642, 2.1626, 3.0551, 4.4619");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.12222, 0.17906, 0.37746, 0.94393", \
                  "0.19538, 0.22503, 0.38158, 0.9396", \
                  "0.57881, 0.58559, 0.67974, 1.0216", \
                  "2.2367, 2.0743, 1.8217, 2.003", \
                  "4.1307, 3.8658, 3.3312, 3.0966");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.67395, 0.7264, 0.84674, 1.103", \
                  "0.30188, 0.42776, 0.64715, 0.93276", \
                  "0.18461, 0.23978, 0.37377, 0.61731", \
                  "0.17821, 0.22948, 0.35257, 0.57426", \
                  "0.17415, 0.22263, 0.34001, 0.55203");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.08433, 0.10651, 0.17617, 0.41152", \
                  "0.29489, 0.32077, 0.22433, 0.39791", \
                  "0.15503, 0.17062, 0.21373, 0.32107", \
                  "0.14454, 0.16146, 0.20209, 0.28385", \
                  "0.14503, 0.16443, 0.20791, 0.29337");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.8651, 2.9642, 3.2937, 4.076", \
                  "2.4725, 2.5756, 2.8389, 3.5277", \
                  "1.8061, 1.928, 2.1183, 2.5708", \
                  "0.95707, 0.80712, 0.48373, 0.39168", \
                  "2.0032, 1.7611, 1.1652, 0.6233");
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
          values ("0.012174, 0.018406, 0.040875, 0.10623", \
                  "0.0085394, 0.013354, 0.032883, 0.093694", \
                  "0.0066267, 0.0098915, 0.023843, 0.075529", \
                  "0.0056703, 0.0082034, 0.018407, 0.055261", \
                  "0.005341, 0.0076805, 0.016868, 0.048646");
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
      capacitance : 0.000743111;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("0, 0, 0.2583", \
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
          values ("0.3556, 1.9388, 7.9295", \
                  "0.60547, 2.2212, 8.1375", \
                  "-0.026693, 1.9333, 7.5413");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000790968;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("0, 0, 0.2583", \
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
          values ("0.32545, 1.8534, 7.6185", \
                  "0.51455, 2.1281, 7.9097", \
                  "-0.33021, 1.7956, 7.388");
        }
      }
    }
    pin (B) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000800049;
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
          values ("0.27721, 1.6226, 6.5354", \
                  "0.45394, 1.9419, 7.3276", \
                  "-0.17845, 1.6579, 7.0814");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000805345;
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
          values ("0.34957, 1.9132, 7.8407", \
                  "0.48424, 2.0583, 7.6313", \
                  "-1.5443, 1.1071, 6.4681");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00594082;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00604307;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.17993, 0.22793, 0.39338, 0.86079", \
                  "0.40838, 0.46398, 0.62876, 1.1023", \
                  "0.82142, 0.93865, 1.2333, 1.7627", \
                  "1.5092, 1.7561, 2.3509, 3.3599", \
                  "1.9491, 2.3067, 3.1518, 4.5463");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.16473, 0.22675, 0.44281, 1.0587", \
                  "0.20466, 0.24346, 0.42833, 1.047", \
                  "0.56221, 0.58195, 0.68056, 1.0719", \
                  "2.1458, 2.0024, 1.7911, 1.9859", \
                  "3.9958, 3.7622, 3.2628, 3.0641");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1069, 1.2394, 1.7008, 2.8046", \
                  "1.0671, 1.1634, 1.4284, 2.2272", \
                  "0.35388, 0.41999, 0.59589, 0.97383", \
                  "0.32562, 0.38262, 0.53032, 0.81586", \
                  "0.31694, 0.37058, 0.51023, 0.78064");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.13567, 0.17699, 0.32514, 0.74802", \
                  "0.13442, 0.17622, 0.3211, 0.74146", \
                  "0.22633, 0.26471, 0.38733, 1.2641", \
                  "0.18239, 0.20797, 0.27653, 0.44502", \
                  "0.18241, 0.21048, 0.28083, 0.43416");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.9134, 3.0039, 3.3269, 4.0999", \
                  "2.5625, 2.6324, 2.8736, 3.5525", \
                  "1.9768, 2.043, 2.1753, 2.6005", \
                  "1.0057, 0.83804, 0.50024, 0.41012", \
                  "2.049, 1.8096, 1.1895, 0.641");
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
          values ("0.015465, 0.021863, 0.044785, 0.11127", \
                  "0.011172, 0.016392, 0.036677, 0.09869", \
                  "0.0083707, 0.01186, 0.026573, 0.080404", \
                  "0.0070405, 0.0096843, 0.020188, 0.058139", \
                  "0.0066205, 0.0090424, 0.018429, 0.050858");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00446176;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.17548, 0.22337, 0.38855, 0.85562", \
                  "0.41094, 0.46171, 0.62507, 1.0979", \
                  "0.85443, 0.96044, 1.232, 1.7596", \
                  "1.6168, 1.8374, 2.3892, 3.357", \
                  "2.1237, 2.4397, 3.2224, 4.5528");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.16313, 0.22521, 0.44129, 1.0571", \
                  "0.2244, 0.25794, 0.42757, 1.0456", \
                  "0.5977, 0.6177, 0.70934, 1.0719", \
                  "2.1559, 2.0202, 1.8331, 1.9874", \
                  "3.9901, 3.7672, 3.2898, 3.1266");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1033, 1.236, 1.6975, 2.7993", \
                  "1.0515, 1.1509, 1.4159, 2.2167", \
                  "0.34596, 0.41312, 0.59046, 0.96831", \
                  "0.31929, 0.37715, 0.52619, 0.81287", \
                  "0.31214, 0.3659, 0.50653, 0.77773");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.13541, 0.17683, 0.32473, 0.74753", \
                  "0.13478, 0.17545, 0.32007, 0.74075", \
                  "0.22246, 0.25968, 0.3803, 1.2597", \
                  "0.1817, 0.20702, 0.27605, 0.44347", \
                  "0.18215, 0.21078, 0.2806, 0.43309");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.9047, 2.9985, 3.3243, 4.0987", \
                  "2.5006, 2.5952, 2.8595, 3.5479", \
                  "1.8249, 1.9223, 2.1119, 2.5781", \
                  "0.93985, 0.78222, 0.46567, 0.39204", \
                  "1.9398, 1.7171, 1.133, 0.6137");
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
          values ("0.016226, 0.022577, 0.045255, 0.11086", \
                  "0.011694, 0.016864, 0.036863, 0.098048", \
                  "0.0088653, 0.012396, 0.02696, 0.07986", \
                  "0.0075136, 0.010212, 0.020734, 0.058189", \
                  "0.0071419, 0.0096149, 0.019043, 0.051244");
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
                  "-7.4559, 1.5462, 6.7201", \
                  "-20.969, -18.583, -15.917");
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
                  "0.21149, 2.0583, 7.8337", \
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
      capacitance : 0.00612604;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00448046;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.19297, 0.24244, 0.41088, 0.8822", \
                  "0.42449, 0.47768, 0.64406, 1.1215", \
                  "0.8678, 0.97595, 1.2574, 1.7794", \
                  "1.631, 1.8522, 2.4098, 3.3917", \
                  "2.1385, 2.4549, 3.2416, 4.5938");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1826, 0.24554, 0.46337, 1.0813", \
                  "0.22419, 0.26355, 0.44878, 1.069", \
                  "0.58731, 0.60822, 0.70177, 1.0937", \
                  "2.1323, 1.9973, 1.81, 2.009", \
                  "3.9597, 3.7388, 3.2596, 3.0888");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1296, 1.2637, 1.7267, 2.8188", \
                  "0.96851, 1.0955, 1.3751, 2.1918", \
                  "0.37835, 0.43708, 0.6026, 0.97065", \
                  "0.35859, 0.40806, 0.54633, 0.82471", \
                  "0.35372, 0.39926, 0.52831, 0.79156");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.15806, 0.20029, 0.34919, 0.77105", \
                  "0.14796, 0.19441, 0.33756, 0.75811", \
                  "0.17293, 0.21467, 0.33748, 1.2296", \
                  "0.151, 0.18309, 0.25874, 0.43351", \
                  "0.14928, 0.18492, 0.26398, 0.42494");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.9113, 3.0031, 3.3273, 4.1001", \
                  "2.5344, 2.6139, 2.8661, 3.5503", \
                  "1.9165, 1.9914, 2.1501, 2.591", \
                  "0.98477, 0.82163, 0.49151, 0.40578", \
                  "2.0133, 1.7812, 1.1745, 0.6345");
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
          values ("0.01718, 0.023654, 0.046736, 0.11345", \
                  "0.012429, 0.017812, 0.038344, 0.10067", \
                  "0.0092829, 0.012891, 0.027867, 0.082094", \
                  "0.0078197, 0.010544, 0.021182, 0.059349", \
                  "0.0074255, 0.0099155, 0.019411, 0.05199");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00431083;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.17689, 0.22641, 0.39534, 0.86787", \
                  "0.40867, 0.46366, 0.62913, 1.1066", \
                  "0.84165, 0.9531, 1.2395, 1.7655", \
                  "1.5842, 1.8128, 2.3813, 3.3717", \
                  "2.0748, 2.4021, 3.2048, 4.569");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.17797, 0.24139, 0.45984, 1.0783", \
                  "0.23836, 0.27187, 0.44849, 1.0655", \
                  "0.62989, 0.64042, 0.72087, 1.0977", \
                  "2.2398, 2.0831, 1.8601, 2.0334", \
                  "4.1179, 3.8629, 3.3371, 3.1259");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.128, 1.2629, 1.7289, 2.8348", \
                  "1.0949, 1.1845, 1.4441, 2.2413", \
                  "0.39357, 0.45036, 0.61246, 0.98132", \
                  "0.3678, 0.41574, 0.55111, 0.82702", \
                  "0.36263, 0.40668, 0.53289, 0.79361");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.15811, 0.20019, 0.34856, 0.77085", \
                  "0.15766, 0.19928, 0.34199, 0.76094", \
                  "0.17944, 0.21983, 0.34774, 1.2527", \
                  "0.14979, 0.18018, 0.25822, 0.43563", \
                  "0.14769, 0.18118, 0.26169, 0.42537");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.9045, 2.9992, 3.3256, 4.0992", \
                  "2.4781, 2.5805, 2.854, 3.5466", \
                  "1.7852, 1.8907, 2.0929, 2.5712", \
                  "0.9272, 0.77168, 0.46024, 0.38966", \
                  "1.919, 1.6989, 1.1231, 0.6099");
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
          values ("0.016019, 0.022473, 0.045562, 0.11237", \
                  "0.011509, 0.016727, 0.037119, 0.099502", \
                  "0.0087971, 0.012284, 0.026961, 0.080854", \
                  "0.0075328, 0.010183, 0.02064, 0.05849", \
                  "0.007195, 0.0096249, 0.018975, 0.051309");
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
