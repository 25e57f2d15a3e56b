/* PLAQ slices at ff (1.95 V, -40 C), written by plaq.views.liberty from build/charz/ff.json. */
/* Rise delays run from 50% to 50% and fall delays from 20% to 20% of the supply. A Z to 0 output starts at the */
/* residual of the old high rail with the datum at its setup limit, so it never crosses 50%. Slews are 20-80% */
/* rising and 30-10% falling. Setup is the larger of the measured limit and zero. A disable arc's transition */
/* is the falling PC's, which the released rail follows until it floats. A setup with no fall_constraint */
/* has no side state in which a late-falling old rail changes the datum. */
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
          values ("0.20484, 1.221, 5.1635", \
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
          values ("0.20484, 1.2039, 5.108", \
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
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1688, 1.2661, 1.6145, 2.4559", \
                  "0.87653, 0.97489, 1.2243, 1.876", \
                  "0.48357, 0.52576, 0.66106, 1.0999", \
                  "-1.5688, -1.7617, -1.9853, -1.8377", \
                  "-2.2594, -2.6027, -3.1203, -3.3164");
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
          values ("1.1688, 1.2661, 1.6145, 2.4559", \
                  "0.87653, 0.97489, 1.2243, 1.876", \
                  "0.48357, 0.52576, 0.66106, 1.0999", \
                  "-1.5688, -1.7617, -1.9853, -1.8377", \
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
                  "-0.02651, 0.00132, 0.07493, 0.20949");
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
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1657, 1.2645, 1.6139, 2.4557", \
                  "0.85031, 0.96054, 1.2194, 1.8746", \
                  "0.45796, 0.5075, 0.65189, 1.0958", \
                  "-1.568, -1.7635, -1.9874, -1.8393", \
                  "-2.2603, -2.6066, -3.1236, -3.3185");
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
          values ("1.1657, 1.2645, 1.6139, 2.4557", \
                  "0.85031, 0.96054, 1.2194, 1.8746", \
                  "0.45796, 0.5075, 0.65189, 1.0958", \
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
      capacitance : 0.000716993;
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
      capacitance : 0.000817056;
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
          values ("0.20484, 1.2125, 5.1413", \
                  "0.21149, 1.3368, 5.3281", \
                  "-0.63372, 0.69401, 4.6283");
        }
      }
    }
    pin (B) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000889577;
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
      capacitance : 0.00518949;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.0053283;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1027, 0.1264, 0.20894, 0.44297", \
                  "0.26716, 0.31248, 0.42839, 0.66658", \
                  "0.49224, 0.58748, 0.82287, 1.2359", \
                  "0.77456, 0.97111, 1.4441, 2.239", \
                  "0.88692, 1.1639, 1.8246, 2.9216");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.07693, 0.10848, 0.22284, 0.54711", \
                  "0.19562, 0.21174, 0.27023, 0.54259", \
                  "0.75779, 0.71428, 0.68229, 0.816", \
                  "2.7427, 2.6235, 2.3547, 2.0786", \
                  "4.8743, 4.6919, 4.279, 3.6885");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.61317, 0.66227, 0.78764, 1.0073", \
                  "0.0615, 0.12367, 0.3821, 0.74411", \
                  "0.05708, 0.09804, 0.20204, 0.39551", \
                  "0.06712, 0.10255, 0.19565, 0.36822", \
                  "0.07597, 0.10724, 0.19392, 0.35777");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.66866, 0.07269, 0.1349, 0.32155", \
                  "0.22827, 0.28466, 0.41942, 0.34034", \
                  "0.14261, 0.16, 0.20683, 0.32019", \
                  "0.12667, 0.14072, 0.18221, 0.26944", \
                  "0.11798, 0.13485, 0.18024, 0.26871");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1947, 1.2943, 1.642, 2.4772", \
                  "0.90888, 0.99732, 1.2437, 1.8941", \
                  "0.49563, 0.53554, 0.67287, 1.1127", \
                  "-1.6458, -1.8029, -1.9915, -1.8284", \
                  "-2.3934, -2.6819, -3.1449, -3.313");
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
          values ("1.1947, 1.2943, 1.642, 2.4772", \
                  "0.90888, 0.99732, 1.2437, 1.8941", \
                  "0.49563, 0.53554, 0.67287, 1.1127", \
                  "-1.6458, -1.8029, -1.9915, -1.8284", \
                  "-2.3934, -2.6819, -3.1449, -3.313");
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
      capacitance : 0.00400836;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.10612, 0.12843, 0.20698, 0.44109", \
                  "0.28236, 0.32327, 0.43011, 0.66471", \
                  "0.53731, 0.62241, 0.84052, 1.2336", \
                  "0.88642, 1.0583, 1.4945, 2.2565", \
                  "1.0537, 1.2933, 1.9011, 2.9547");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.08531, 0.1148, 0.22166, 0.54598", \
                  "0.21377, 0.22848, 0.28313, 0.54172", \
                  "0.76533, 0.72451, 0.70338, 0.8169", \
                  "2.7349, 2.6205, 2.3611, 2.1067", \
                  "4.8508, 4.6773, 4.2786, 3.7074");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.61218, 0.66131, 0.78717, 1.0077", \
                  "0.06673, 0.12931, 0.38667, 0.74522", \
                  "0.06076, 0.1006, 0.20348, 0.3963", \
                  "0.06997, 0.1045, 0.19684, 0.36893", \
                  "0.07865, 0.10913, 0.19506, 0.35849");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.65934, 0.07286, 0.13494, 0.32168", \
                  "0.22891, 0.28212, 0.41614, 0.33824", \
                  "0.1376, 0.15494, 0.2044, 0.31887", \
                  "0.12208, 0.13696, 0.18011, 0.26833", \
                  "0.11405, 0.13198, 0.17806, 0.26738");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1901, 1.2905, 1.639, 2.4749", \
                  "0.88496, 0.98293, 1.2373, 1.891", \
                  "0.47121, 0.51747, 0.66273, 1.1074", \
                  "-1.6393, -1.8011, -1.9932, -1.831", \
                  "-2.3839, -2.6786, -3.1459, -3.3155");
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
          values ("1.1901, 1.2905, 1.639, 2.4749", \
                  "0.88496, 0.98293, 1.2373, 1.891", \
                  "0.47121, 0.51747, 0.66273, 1.1074", \
                  "-1.6393, -1.8011, -1.9932, -1.831", \
                  "-2.3839, -2.6786, -3.1459, -3.3155");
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
      capacitance : 0.00097911;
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
          values ("-7.1099, 0.99032, 4.2526", \
                  "-8.7591, -5.25, -9.25", \
                  "-22.032, -18.583, -15.917");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000981187;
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
      capacitance : 0.00205532;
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
          values ("0.19278, 1.2296, 5.208", \
                  "0.090267, 1.2902, 5.3028", \
                  "-1.3925, 0.55632, -15.917");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00206344;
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
          values ("0.22896, 1.3236, 5.5968", \
                  "0.30241, 1.4299, 5.6571", \
                  "-0.33021, 0.9694, 4.9349");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00559579;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.0042175;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.11168, 0.13585, 0.2193, 0.45458", \
                  "0.28738, 0.329, 0.43963, 0.67724", \
                  "0.54298, 0.62807, 0.84827, 1.2507", \
                  "0.89376, 1.0648, 1.5014, 2.2698", \
                  "1.0622, 1.3012, 1.9084, 2.9662");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.09211, 0.12366, 0.23847, 0.56339", \
                  "0.21561, 0.22973, 0.28633, 0.55886", \
                  "0.76463, 0.72345, 0.70098, 0.83141", \
                  "2.7365, 2.6211, 2.3579, 2.0947", \
                  "4.8538, 4.6791, 4.2768, 3.6944");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.626, 0.67293, 0.79377, 1.0121", \
                  "0.09259, 0.14697, 0.37788, 0.74443", \
                  "0.08122, 0.11702, 0.21442, 0.40301", \
                  "0.08791, 0.11988, 0.20777, 0.3762", \
                  "0.09531, 0.12419, 0.20604, 0.36595");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.06564, 0.08525, 0.14293, 0.32964", \
                  "0.17201, 0.24345, 0.39547, 0.34104", \
                  "0.11362, 0.13517, 0.1923, 0.31024", \
                  "0.10408, 0.12398, 0.17283, 0.26403", \
                  "0.1016, 0.11964, 0.17036, 0.26298");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.2011, 1.3019, 1.6501, 2.4836", \
                  "0.90366, 0.9943, 1.2448, 1.8978", \
                  "0.48504, 0.52764, 0.66987, 1.1129", \
                  "-1.6655, -1.8149, -1.9944, -1.8267", \
                  "-2.4281, -2.7047, -3.1534, -3.3132");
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
          values ("1.2011, 1.3019, 1.6501, 2.4836", \
                  "0.90366, 0.9943, 1.2448, 1.8978", \
                  "0.48504, 0.52764, 0.66987, 1.1129", \
                  "-1.6655, -1.8149, -1.9944, -1.8267", \
                  "-2.4281, -2.7047, -3.1534, -3.3132");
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
      capacitance : 0.00407852;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.10551, 0.12965, 0.21315, 0.44867", \
                  "0.27828, 0.3209, 0.43328, 0.67124", \
                  "0.52793, 0.61497, 0.83813, 1.2432", \
                  "0.8673, 1.0429, 1.4851, 2.2582", \
                  "1.028, 1.2726, 1.8874, 2.9516");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.09283, 0.12323, 0.23777, 0.56293", \
                  "0.22911, 0.24021, 0.29145, 0.55935", \
                  "0.79902, 0.75107, 0.7174, 0.83946", \
                  "2.807, 2.6763, 2.3943, 2.115", \
                  "4.9558, 4.7577, 4.3265, 3.7248");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.62599, 0.673, 0.79447, 1.0153", \
                  "0.10969, 0.16629, 0.4137, 0.75328", \
                  "0.09153, 0.12528, 0.21969, 0.40617", \
                  "0.09721, 0.12753, 0.21218, 0.37856", \
                  "0.10337, 0.13154, 0.21036, 0.36824");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.06562, 0.08528, 0.14323, 0.33053", \
                  "0.20377, 0.26706, 0.3975, 0.33683", \
                  "0.11476, 0.13677, 0.1913, 0.31092", \
                  "0.10417, 0.12204, 0.17098, 0.26331", \
                  "0.10038, 0.11784, 0.16852, 0.26228");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1881, 1.2946, 1.6473, 2.4824", \
                  "0.78963, 0.92786, 1.2204, 1.8905", \
                  "0.37916, 0.44709, 0.6259, 1.0921", \
                  "-1.6565, -1.8191, -2.0039, -1.835", \
                  "-2.4225, -2.7161, -3.1681, -3.3236");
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
          values ("1.1881, 1.2946, 1.6473, 2.4824", \
                  "0.78963, 0.92786, 1.2204, 1.8905", \
                  "0.37916, 0.44709, 0.6259, 1.0921", \
                  "-1.6565, -1.8191, -2.0039, -1.835", \
                  "-2.4225, -2.7161, -3.1681, -3.3236");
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
      capacitance : 0.000921372;
    }
    pin (BL) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000363993;
      max_capacitance : 0.03;
      function : "0";
      three_state : "!WL";
      timing () {
        related_pin : "WL";
        timing_type : three_state_enable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.026405, 0.048976, 0.096892, 0.2164", \
                  "0.002038, 0.062416, 0.18042, 0.37106", \
                  "-0.18261, -0.052354, 0.18262, 0.54144", \
                  "-0.92209, -0.62977, -0.14996, 0.52499", \
                  "-1.7809, -1.3426, -0.65021, 0.27937");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.007373, 0.011193, 0.023019, 0.066639", \
                  "0.023047, 0.030164, 0.047032, 0.080905", \
                  "0.059663, 0.070866, 0.09669, 0.14745", \
                  "0.15076, 0.16889, 0.20954, 0.28633", \
                  "0.2366, 0.26155, 0.31119, 0.40474");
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
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("-0.087605, -0.087605, -0.087605, -0.087605", \
                  "-0.52591, -0.52591, -0.52591, -0.52591", \
                  "-1.7532, -1.7532, -1.7532, -1.7532", \
                  "-5.2598, -5.2598, -5.2598, -5.2598", \
                  "-8.7666, -8.7666, -8.7666, -8.7666");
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
      capacitance : 0.000363992;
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
      capacitance : 0.000921372;
    }
    pin (BL) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000363992;
      max_capacitance : 0.03;
      function : "0";
      three_state : "1";
    }
    pin (BL_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000363992;
      max_capacitance : 0.03;
      function : "0";
      three_state : "!WL";
      timing () {
        related_pin : "WL";
        timing_type : three_state_enable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.026405, 0.048976, 0.096892, 0.2164", \
                  "0.002038, 0.062416, 0.18042, 0.37106", \
                  "-0.18261, -0.052354, 0.18262, 0.54144", \
                  "-0.92209, -0.62977, -0.14996, 0.52499", \
                  "-1.7809, -1.3426, -0.65021, 0.27937");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.007373, 0.011193, 0.023019, 0.066639", \
                  "0.023047, 0.030164, 0.047032, 0.080905", \
                  "0.059663, 0.070866, 0.09669, 0.14745", \
                  "0.15076, 0.16889, 0.20954, 0.28633", \
                  "0.2366, 0.26155, 0.31119, 0.40474");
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
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("-0.087605, -0.087605, -0.087605, -0.087605", \
                  "-0.52591, -0.52591, -0.52591, -0.52591", \
                  "-1.7532, -1.7532, -1.7532, -1.7532", \
                  "-5.2598, -5.2598, -5.2598, -5.2598", \
                  "-8.7666, -8.7666, -8.7666, -8.7666");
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
