/* PLAQ slices at ff (1.95 V, -40 C), written by plaq.views.liberty from build/charz/ff.json. */
/* Rise delays run from 50% to 50% and fall delays from 20% to 20% of the supply. A Z to 0 output starts at the */
/* residual of the old high rail with the datum at its setup limit, so it never crosses 50%. Slews are 20-80% */
/* rising and 30-10% falling. Setup is the larger of the measured limit and zero. A disable arc's transition */
/* is the falling PC's, which the released rail follows until it floats, and it holds the measured edge alone: */
/* 1 to Z for a slice's old high rail, 0 to Z for a ROM bit's bitline. A setup with no fall_constraint */
/* has no side state in which a late-falling old rail changes the datum. The rise_power of an output is the */
/* net energy that PC gives over the cycle in which that output rises from the opposite datum, in pJ, its */
/* load included. No fall_power is given, so a toggle counts once. */
library (plaq_ff) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.95;
  voltage_map (VPWR, 1.95);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.95);
  voltage_map (VNB, 0);
  operating_conditions (ff) {
    process : 1;
    temperature : -40;
    voltage : 1.95;
  }
  default_operating_conditions : ff;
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
      capacitance : 0.00082006;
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
          values ("0.21087, 1.221, 5.1635", \
                  "0.2418, 1.3135, 5.3281", \
                  "-0.48197, 0.69401, 4.6283");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000829497;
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
          values ("0.21087, 1.2039, 5.108", \
                  "0.21149, 1.3135, 5.3028", \
                  "-0.48197, 0.69401, 4.6283");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00452183;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00281137;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.09031, 0.11221, 0.18849, 0.40517", \
                  "0.24287, 0.29149, 0.40909, 0.63357", \
                  "0.44629, 0.55045, 0.79522, 1.2049", \
                  "0.68847, 0.90355, 1.3991, 2.2035", \
                  "0.76908, 1.0716, 1.7654, 2.8803");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.06392, 0.09256, 0.2005, 0.50937", \
                  "0.19798, 0.21156, 0.26536, 0.51591", \
                  "0.78939, 0.73893, 0.69113, 0.82155", \
                  "2.8082, 2.6743, 2.3892, 2.1016", \
                  "4.9685, 4.7633, 4.3247, 3.7247");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("-0.05495, -0.01669, 0.30177, 0.51913", \
                  "-0.0529, -0.015, 0.07885, 0.27703", \
                  "-0.0468, -0.01096, 0.07336, 0.22384", \
                  "-0.03497, -0.0035, 0.07518, 0.21599", \
                  "-0.02656, 0.0013, 0.07497, 0.20954");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.10608, 0.24894, 0.35542, 0.17987", \
                  "0.10976, 0.12539, 0.17996, 0.35822", \
                  "0.11362, 0.12403, 0.15319, 0.21326", \
                  "0.10646, 0.11624, 0.1473, 0.20485", \
                  "0.09837, 0.11264, 0.14629, 0.20759");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1688, 1.2661, 1.6145, 2.4559", \
                  "0.87654, 0.97489, 1.2243, 1.876", \
                  "0.48357, 0.52576, 0.66106, 1.0999", \
                  "-1.5688, -1.7616, -1.9853, -1.8377", \
                  "-2.2594, -2.6027, -3.1203, -3.3164");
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
          values ("0.014855, 0.023715, 0.056388, 0.15345", \
                  "0.0095182, 0.014783, 0.038301, 0.12433", \
                  "0.0081049, 0.011724, 0.027323, 0.087259", \
                  "0.0075348, 0.010398, 0.022515, 0.064802", \
                  "0.0073517, 0.0099959, 0.021175, 0.058777");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00283732;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.08993, 0.11182, 0.18809, 0.40477", \
                  "0.24222, 0.29093, 0.40866, 0.63318", \
                  "0.44531, 0.54956, 0.79456, 1.2044", \
                  "0.68682, 0.90218, 1.3981, 2.2028", \
                  "0.76719, 1.0699, 1.7641, 2.8794");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.06401, 0.0926, 0.2005, 0.50939", \
                  "0.19875, 0.21217, 0.26571, 0.51599", \
                  "0.79128, 0.7404, 0.69204, 0.82204", \
                  "2.8115, 2.6771, 2.3911, 2.1027", \
                  "4.9731, 4.7672, 4.3273, 3.7263");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("-0.05534, -0.01672, 0.30319, 0.51961", \
                  "-0.05293, -0.01497, 0.07896, 0.27725", \
                  "-0.04675, -0.01093, 0.07336, 0.22383", \
                  "-0.03492, -0.0035, 0.07514, 0.21594", \
                  "-0.0265, 0.00132, 0.07493, 0.20949");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.10714, 0.25272, 0.35665, 0.17993", \
                  "0.11014, 0.12571, 0.18041, 0.35881", \
                  "0.11377, 0.12414, 0.15323, 0.21329", \
                  "0.10646, 0.11625, 0.1473, 0.20487", \
                  "0.0983, 0.11263, 0.1463, 0.20759");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1657, 1.2645, 1.6139, 2.4557", \
                  "0.85031, 0.96054, 1.2194, 1.8746", \
                  "0.45796, 0.5075, 0.6519, 1.0958", \
                  "-1.568, -1.7635, -1.9874, -1.8393", \
                  "-2.2603, -2.6066, -3.1236, -3.3185");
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
          values ("0.014678, 0.023533, 0.056203, 0.15326", \
                  "0.009391, 0.014656, 0.03815, 0.12415", \
                  "0.0079805, 0.011616, 0.027214, 0.087123", \
                  "0.0073971, 0.010292, 0.022423, 0.064701", \
                  "0.0072056, 0.0098889, 0.021089, 0.058686");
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
      capacitance : 0.000716969;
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
          values ("0.21087, 1.2552, 5.3191", \
                  "0.2418, 1.3833, 5.4547", \
                  "-0.48197, 0.83171, 4.7816");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000817128;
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
          values ("0.21087, 1.2125, 5.1413", \
                  "0.21149, 1.3368, 5.3281", \
                  "-0.63372, 0.69401, 4.6283");
        }
      }
    }
    pin (B) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000889625;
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
          values ("-7.1521, -3.6667, -7.6667", \
                  "0.090267, 1.1738, 4.8979", \
                  "-0.63372, 0.55632, 4.3216");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000765924;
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
          values ("0.21087, 1.2381, 5.2302", \
                  "-0.030957, 1.1273, 4.7713", \
                  "-0.93724, 0.41862, 4.1683");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00518923;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.005331;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.10269, 0.1264, 0.20894, 0.44296", \
                  "0.26715, 0.31248, 0.42839, 0.66658", \
                  "0.49223, 0.58748, 0.82286, 1.2359", \
                  "0.77454, 0.9711, 1.4441, 2.239", \
                  "0.8869, 1.1638, 1.8245, 2.9216");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.07693, 0.10849, 0.22283, 0.5471", \
                  "0.19562, 0.21174, 0.27023, 0.54258", \
                  "0.7578, 0.71429, 0.68228, 0.816", \
                  "2.7427, 2.6235, 2.3547, 2.0786", \
                  "4.8743, 4.6919, 4.279, 3.6885");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.61315, 0.66225, 0.78763, 1.0072", \
                  "0.0615, 0.12366, 0.38208, 0.7441", \
                  "0.05708, 0.09804, 0.20203, 0.39551", \
                  "0.06713, 0.10255, 0.19565, 0.36821", \
                  "0.07597, 0.10724, 0.19392, 0.35777");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.66865, 0.07267, 0.13489, 0.32153", \
                  "0.22827, 0.28465, 0.41941, 0.34034", \
                  "0.14262, 0.16001, 0.20684, 0.3202", \
                  "0.12668, 0.14074, 0.18221, 0.26945", \
                  "0.11799, 0.13487, 0.18024, 0.26872");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1947, 1.2943, 1.642, 2.4771", \
                  "0.90887, 0.99729, 1.2437, 1.8941", \
                  "0.49561, 0.53554, 0.6729, 1.1128", \
                  "-1.6457, -1.8029, -1.9915, -1.8284", \
                  "-2.3934, -2.6819, -3.1448, -3.313");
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
          values ("0.018441, 0.027478, 0.060642, 0.15897", \
                  "0.011616, 0.017254, 0.042028, 0.13014", \
                  "0.0095637, 0.013352, 0.029445, 0.091279", \
                  "0.0087074, 0.011693, 0.024013, 0.06695", \
                  "0.0084341, 0.011198, 0.022523, 0.060524");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00400931;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.10617, 0.12849, 0.20696, 0.44107", \
                  "0.28247, 0.32336, 0.43017, 0.66469", \
                  "0.53755, 0.62261, 0.84066, 1.2335", \
                  "0.88693, 1.0587, 1.4948, 2.2566", \
                  "1.0544, 1.2939, 1.9015, 2.9549");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.08534, 0.11483, 0.22163, 0.54595", \
                  "0.21373, 0.22846, 0.28313, 0.54168", \
                  "0.7651, 0.72434, 0.70331, 0.81689", \
                  "2.7344, 2.6201, 2.3609, 2.1066", \
                  "4.8501, 4.6768, 4.2783, 3.7073");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.61216, 0.6613, 0.78716, 1.0076", \
                  "0.06665, 0.12922, 0.38659, 0.7452", \
                  "0.0607, 0.10055, 0.20345, 0.39628", \
                  "0.06992, 0.10446, 0.19681, 0.36891", \
                  "0.0786, 0.10909, 0.19503, 0.35847");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.65943, 0.07286, 0.13495, 0.32167", \
                  "0.22888, 0.28212, 0.41617, 0.33827", \
                  "0.13763, 0.15498, 0.20443, 0.31888", \
                  "0.12211, 0.13698, 0.18012, 0.26833", \
                  "0.11407, 0.132, 0.17808, 0.26739");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1901, 1.2905, 1.639, 2.4749", \
                  "0.88489, 0.98286, 1.2373, 1.891", \
                  "0.47118, 0.51742, 0.66271, 1.1073", \
                  "-1.6391, -1.801, -1.9932, -1.8311", \
                  "-2.3835, -2.6784, -3.1458, -3.3156");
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
          values ("0.020314, 0.029387, 0.062389, 0.15979", \
                  "0.012661, 0.018489, 0.043256, 0.13026", \
                  "0.010181, 0.014221, 0.030539, 0.091782", \
                  "0.0090415, 0.012348, 0.024943, 0.067872", \
                  "0.0087281, 0.011834, 0.023443, 0.061516");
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
      capacitance : 0.000979117;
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
          values ("-7.128, -3.6667, 4.1804", \
                  "-8.7591, -5.25, -9.25", \
                  "-22.032, -18.583, -15.917");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00098119;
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
          values ("-7.2667, -3.6667, -7.6667", \
                  "-8.85, -5.25, -9.25", \
                  "-22.183, -18.583, -15.917");
        }
      }
    }
    pin (B) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00205488;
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
          values ("0.20484, 1.2296, 5.2357", \
                  "0.12057, 1.3135, 5.3534", \
                  "-1.089, 0.55632, -15.917");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00206355;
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
          values ("0.23499, 1.315, 5.5801", \
                  "0.30241, 1.4531, 5.6571", \
                  "-0.33021, 0.9694, 4.9349");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00564215;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00420739;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.11177, 0.13593, 0.21936, 0.4546", \
                  "0.2875, 0.32912, 0.43974, 0.67733", \
                  "0.5431, 0.62818, 0.8484, 1.2508", \
                  "0.89379, 1.0649, 1.5015, 2.2699", \
                  "1.0621, 1.3011, 1.9084, 2.9663");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.09192, 0.1235, 0.23829, 0.5632", \
                  "0.21513, 0.22933, 0.28606, 0.55867", \
                  "0.76386, 0.72275, 0.70043, 0.83108", \
                  "2.735, 2.62, 2.3572, 2.0941", \
                  "4.8519, 4.6776, 4.2758, 3.6938");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.62571, 0.6727, 0.79364, 1.0121", \
                  "0.09207, 0.14686, 0.37943, 0.74487", \
                  "0.08055, 0.11653, 0.21412, 0.40282", \
                  "0.08733, 0.11941, 0.20747, 0.376", \
                  "0.0948, 0.12375, 0.20575, 0.36575");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.06545, 0.08511, 0.14283, 0.32954", \
                  "0.17416, 0.246, 0.39676, 0.3409", \
                  "0.11386, 0.13551, 0.19257, 0.31042", \
                  "0.10396, 0.12416, 0.17293, 0.26409", \
                  "0.10152, 0.11978, 0.17042, 0.26301");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.2035, 1.3033, 1.6505, 2.4837", \
                  "0.92287, 1.0066, 1.25, 1.8995", \
                  "0.50622, 0.54352, 0.67862, 1.1172", \
                  "-1.6626, -1.8119, -1.9921, -1.8252", \
                  "-2.4223, -2.6991, -3.1497, -3.3112");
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
          values ("0.021934, 0.031142, 0.064604, 0.16329", \
                  "0.013707, 0.019674, 0.045186, 0.13396", \
                  "0.011033, 0.015099, 0.031611, 0.094191", \
                  "0.0098313, 0.013141, 0.025779, 0.069048", \
                  "0.0095045, 0.01261, 0.024238, 0.062484");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00406396;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.10594, 0.13009, 0.2136, 0.4491", \
                  "0.27878, 0.3214, 0.43374, 0.67171", \
                  "0.52857, 0.61557, 0.83868, 1.2437", \
                  "0.86807, 1.0436, 1.4857, 2.2588", \
                  "1.0288, 1.2733, 1.8881, 2.9523");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.09255, 0.12305, 0.2376, 0.56274", \
                  "0.22806, 0.23935, 0.29089, 0.55911", \
                  "0.79688, 0.74941, 0.7162, 0.83879", \
                  "2.8032, 2.6733, 2.3923, 2.1136", \
                  "4.9504, 4.7536, 4.3239, 3.723");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.62563, 0.6727, 0.79422, 1.0149", \
                  "0.10752, 0.1643, 0.41184, 0.75281", \
                  "0.09007, 0.12404, 0.21888, 0.40564", \
                  "0.09608, 0.1265, 0.21151, 0.37813", \
                  "0.1024, 0.13058, 0.20972, 0.36783");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.06547, 0.08515, 0.14312, 0.33037", \
                  "0.20342, 0.26774, 0.39882, 0.33727", \
                  "0.11474, 0.13694, 0.19174, 0.31111", \
                  "0.10421, 0.12216, 0.17125, 0.26344", \
                  "0.10049, 0.11797, 0.16874, 0.26238");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1933, 1.2974, 1.6481, 2.4826", \
                  "0.83515, 0.95453, 1.2305, 1.8935", \
                  "0.41703, 0.47663, 0.64262, 1.1003", \
                  "-1.6606, -1.8178, -2.0004, -1.832", \
                  "-2.4259, -2.7124, -3.1626, -3.3199");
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
          values ("0.020569, 0.02974, 0.063183, 0.16192", \
                  "0.013077, 0.018837, 0.043883, 0.13247", \
                  "0.010783, 0.014718, 0.030912, 0.093001", \
                  "0.0097306, 0.01296, 0.025377, 0.06831", \
                  "0.0094394, 0.012479, 0.023924, 0.061883");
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
      capacitance : 0.000930562;
    }
    pin (BL) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000363273;
      max_capacitance : 0.03;
      function : "0";
      three_state : "!WL";
      timing () {
        related_pin : "WL";
        timing_type : three_state_enable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.026394, 0.048969, 0.096887, 0.2164", \
                  "0.002008, 0.062399, 0.18041, 0.37106", \
                  "-0.18268, -0.05239, 0.1826, 0.54143", \
                  "-0.92225, -0.62984, -0.15, 0.52497", \
                  "-1.7812, -1.3427, -0.65026, 0.27935");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.007372, 0.011192, 0.023018, 0.066638", \
                  "0.023041, 0.030162, 0.04703, 0.080904", \
                  "0.059661, 0.070865, 0.096689, 0.14745", \
                  "0.15075, 0.16888, 0.20954, 0.28633", \
                  "0.23658, 0.26154, 0.31118, 0.40474");
        }
      }
      timing () {
        related_pin : "WL";
        timing_type : three_state_disable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("-0.087605, -0.087605, -0.087605, -0.087605", \
                  "-0.52591, -0.52591, -0.52591, -0.52591", \
                  "-1.7532, -1.7532, -1.7532, -1.7532", \
                  "-5.2598, -5.2598, -5.2598, -5.2598", \
                  "-8.7666, -8.7666, -8.7666, -8.7666");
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
      capacitance : 0.000363272;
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
      capacitance : 0.000930562;
    }
    pin (BL) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000363272;
      max_capacitance : 0.03;
      function : "0";
      three_state : "1";
    }
    pin (BL_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000363272;
      max_capacitance : 0.03;
      function : "0";
      three_state : "!WL";
      timing () {
        related_pin : "WL";
        timing_type : three_state_enable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.026394, 0.048969, 0.096887, 0.2164", \
                  "0.002008, 0.062399, 0.18041, 0.37106", \
                  "-0.18268, -0.05239, 0.1826, 0.54143", \
                  "-0.92225, -0.62984, -0.15, 0.52497", \
                  "-1.7812, -1.3427, -0.65026, 0.27935");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.007372, 0.011192, 0.023018, 0.066638", \
                  "0.023041, 0.030162, 0.04703, 0.080904", \
                  "0.059661, 0.070865, 0.096689, 0.14745", \
                  "0.15075, 0.16888, 0.20954, 0.28633", \
                  "0.23658, 0.26154, 0.31118, 0.40474");
        }
      }
      timing () {
        related_pin : "WL";
        timing_type : three_state_disable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("-0.087605, -0.087605, -0.087605, -0.087605", \
                  "-0.52591, -0.52591, -0.52591, -0.52591", \
                  "-1.7532, -1.7532, -1.7532, -1.7532", \
                  "-5.2598, -5.2598, -5.2598, -5.2598", \
                  "-8.7666, -8.7666, -8.7666, -8.7666");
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
