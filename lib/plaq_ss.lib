/* PLAQ slices at ss (1.6 V, 100 C), written by plaq.views.liberty from build/charz/ss.json. */
/* Rise delays run from 50% to 50% and fall delays from 20% to 20% of the supply. A Z to 0 output starts at the */
/* residual of the old high rail with the datum at its setup limit, so it never crosses 50%. Slews are 20-80% */
/* rising and 30-10% falling. Setup is the larger of the measured limit and zero. A disable arc's transition */
/* is the falling PC's, which the released rail follows until it floats, and it holds the measured edge alone: */
/* 1 to Z for a slice's old high rail, 0 to Z for a ROM bit's bitline. A setup with no fall_constraint */
/* has no side state in which a late-falling old rail changes the datum. The rise_power of an output is the */
/* net energy that PC gives from the wait in which that output rises from the opposite datum until PC is */
/* back at 0 V, in pJ, its load included. No fall_power is given, so a toggle counts once. */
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
      capacitance : 0.000784223;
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
          values ("0.33122, 1.9102, 7.9453", \
                  "1.3333, 2.1731, 8.1092", \
                  "6.6667, 6.6667, 7.5781");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000786494;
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
          values ("0.32142, 1.8908, 7.8671", \
                  "1.3333, 2.1691, 8.0217", \
                  "6.6667, 6.6667, 7.4479");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00466562;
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
          values ("0.14495, 0.188, 0.33643, 0.7562", \
                  "0.36832, 0.42696, 0.57999, 1.0021", \
                  "0.7509, 0.87828, 1.1795, 1.6889", \
                  "1.3758, 1.6499, 2.2742, 3.28", \
                  "1.7625, 2.1613, 3.0545, 4.4617");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.12235, 0.1792, 0.37759, 0.94407", \
                  "0.19588, 0.22538, 0.38178, 0.93974", \
                  "0.5804, 0.58675, 0.68031, 1.0218", \
                  "2.2407, 2.0773, 1.8234, 2.0038", \
                  "4.1369, 3.8704, 3.3339, 3.0979");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.67452, 0.72696, 0.84731, 1.1037", \
                  "0.30683, 0.43035, 0.64835, 0.93355", \
                  "0.18575, 0.24128, 0.37443, 0.61808", \
                  "0.17848, 0.22987, 0.3536, 0.57484", \
                  "0.17441, 0.22302, 0.3411, 0.55265");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.08458, 0.10666, 0.17631, 0.41181", \
                  "0.29575, 0.31996, 0.22326, 0.39826", \
                  "0.15436, 0.171, 0.21514, 0.32048", \
                  "0.14122, 0.15944, 0.20038, 0.2843", \
                  "0.14202, 0.16346, 0.20799, 0.29269");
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
                  "1.8429, 1.9549, 2.1326, 2.5757", \
                  "0.96915, 0.81768, 0.49064, 0.39551", \
                  "2.025, 1.7787, 1.1761, 0.6289");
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
          values ("0.010745, 0.016491, 0.037666, 0.1013", \
                  "0.0070047, 0.01129, 0.028963, 0.084654", \
                  "0.0049484, 0.007645, 0.019681, 0.066041", \
                  "0.0038418, 0.0057411, 0.013844, 0.045128", \
                  "0.0034446, 0.005114, 0.012086, 0.038056");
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
          values ("0.12222, 0.17906, 0.37745, 0.94391", \
                  "0.19538, 0.22503, 0.38158, 0.9396", \
                  "0.57881, 0.58559, 0.67974, 1.0216", \
                  "2.2367, 2.0743, 1.8216, 2.003", \
                  "4.1307, 3.8658, 3.3312, 3.0966");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.67395, 0.72641, 0.84674, 1.103", \
                  "0.30186, 0.42744, 0.64714, 0.93275", \
                  "0.18429, 0.24002, 0.37359, 0.61748", \
                  "0.17716, 0.22871, 0.35281, 0.57429", \
                  "0.17317, 0.22191, 0.34023, 0.55208");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.08433, 0.10652, 0.17617, 0.41151", \
                  "0.29497, 0.32087, 0.22435, 0.39791", \
                  "0.15408, 0.17097, 0.21517, 0.32019", \
                  "0.14145, 0.15942, 0.20036, 0.28434", \
                  "0.1422, 0.16383, 0.20836, 0.29268");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.8652, 2.9642, 3.2937, 4.076", \
                  "2.4725, 2.5757, 2.8389, 3.5277", \
                  "1.8061, 1.928, 2.1182, 2.5707", \
                  "0.95708, 0.80708, 0.48369, 0.39168", \
                  "2.0032, 1.761, 1.1651, 0.6234");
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
          values ("0.010678, 0.016417, 0.03758, 0.1012", \
                  "0.006974, 0.011249, 0.028906, 0.084578", \
                  "0.0049378, 0.0076235, 0.019647, 0.06599", \
                  "0.0038431, 0.0057296, 0.013822, 0.045098", \
                  "0.0034481, 0.0051048, 0.012066, 0.038031");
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
      capacitance : 0.000743109;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("0, 0, 0.25946", \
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
          values ("0.35081, 1.9593, 7.9849", \
                  "1.3333, 2.2207, 8.1472", \
                  "6.6667, 6.6667, 7.5781");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000790967;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("0, 0, 0.25795", \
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
          values ("0.32142, 1.857, 7.6771", \
                  "1.3333, 2.1353, 7.9306", \
                  "6.6667, 6.6667, 7.4479");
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
          values ("0.27243, 1.6232, 6.5414", \
                  "1.3333, 1.9494, 7.3623", \
                  "6.6667, 6.6667, 7.0573");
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
          values ("0.34102, 1.9205, 7.8457", \
                  "1.3333, 2.0794, 7.6478", \
                  "6.6667, 6.6667, 6.6667");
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
          values ("0.16393, 0.22607, 0.44228, 1.0583", \
                  "0.20689, 0.24465, 0.42818, 1.0465", \
                  "0.56917, 0.58684, 0.68346, 1.0725", \
                  "2.1601, 2.0145, 1.7984, 1.9894", \
                  "4.0154, 3.7781, 3.2734, 3.0692");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1069, 1.2394, 1.7008, 2.8046", \
                  "1.0672, 1.1634, 1.4284, 2.2272", \
                  "0.35388, 0.41999, 0.59589, 0.97383", \
                  "0.32561, 0.38262, 0.53032, 0.81586", \
                  "0.31694, 0.37058, 0.51023, 0.78064");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.13567, 0.17699, 0.32514, 0.74802", \
                  "0.13442, 0.17623, 0.3211, 0.74146", \
                  "0.22633, 0.26471, 0.38733, 1.2641", \
                  "0.18239, 0.20795, 0.27653, 0.44502", \
                  "0.18241, 0.21047, 0.28083, 0.43416");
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
                  "1.9768, 2.043, 2.1754, 2.6006", \
                  "1.0058, 0.83809, 0.50024, 0.41013", \
                  "2.0493, 1.8097, 1.1895, 0.641");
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
          values ("0.013509, 0.019433, 0.041112, 0.10593", \
                  "0.0091302, 0.013814, 0.032227, 0.089124", \
                  "0.006187, 0.0091059, 0.021901, 0.070392", \
                  "0.0046902, 0.0066986, 0.01511, 0.047498", \
                  "0.0041899, 0.0059409, 0.013123, 0.039758");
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
          values ("0.17303, 0.21706, 0.36767, 0.79034", \
                  "0.41094, 0.46171, 0.61101, 1.0356", \
                  "0.85443, 0.96044, 1.232, 1.7213", \
                  "1.6168, 1.8374, 2.3892, 3.3439", \
                  "2.1237, 2.4397, 3.2224, 4.5528");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.16223, 0.2195, 0.41885, 0.98658", \
                  "0.2244, 0.25794, 0.42107, 0.98231", \
                  "0.5977, 0.6177, 0.70935, 1.0594", \
                  "2.1559, 2.0202, 1.8331, 2.0348", \
                  "3.9901, 3.7672, 3.2898, 3.1266");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1034, 1.2363, 1.7009, 2.82", \
                  "1.0851, 1.187, 1.4707, 2.2662", \
                  "0.38911, 0.44901, 0.61419, 0.98859", \
                  "0.35702, 0.40754, 0.54597, 0.82391", \
                  "0.35048, 0.39734, 0.52663, 0.78951");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.13542, 0.17683, 0.32474, 0.74762", \
                  "0.13387, 0.17594, 0.32081, 0.74107", \
                  "0.22345, 0.26153, 0.38274, 1.2629", \
                  "0.18037, 0.20575, 0.27543, 0.44377", \
                  "0.17967, 0.20873, 0.27972, 0.43317");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.9047, 2.9985, 3.3241, 4.0983", \
                  "2.5006, 2.5952, 2.8595, 3.5478", \
                  "1.8249, 1.9223, 2.1119, 2.5781", \
                  "0.93983, 0.78217, 0.46567, 0.39205", \
                  "1.9401, 1.7172, 1.133, 0.6136");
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
          values ("0.014322, 0.020199, 0.041629, 0.10555", \
                  "0.0097059, 0.01434, 0.032468, 0.088536", \
                  "0.0067372, 0.0096961, 0.022342, 0.069522", \
                  "0.0052226, 0.0072842, 0.015712, 0.047602", \
                  "0.0047726, 0.0065734, 0.013794, 0.0402");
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
      capacitance : 0.000932013;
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
          values ("0.27243, 1.6974, 6.9724", \
                  "1.3333, 1.5463, 6.6756", \
                  "6.6667, 6.6667, 6.6667");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000934071;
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
          values ("0.28223, 1.6462, 6.6598", \
                  "1.3333, 1.3333, 6.363", \
                  "6.6667, 6.6667, 6.6667");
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
          values ("0, 0, 0.31604", \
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
          values ("0.35081, 1.9687, 8.0235", \
                  "1.3333, 2.1357, 8.0668", \
                  "6.6667, 6.6667, 7.3177");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00194626;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (plaq_constraint) {
          index_1 ("0.1, 2, 10");
          index_2 ("0.1, 1, 5");
          values ("0, 0, 0.30802", \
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
          values ("0.39001, 2.0513, 8.341", \
                  "1.3333, 2.305, 8.4215", \
                  "6.6667, 6.6667, 7.8385");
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
          values ("0.19297, 0.24244, 0.41089, 0.88221", \
                  "0.42449, 0.47768, 0.64406, 1.1215", \
                  "0.8678, 0.97595, 1.2574, 1.7794", \
                  "1.631, 1.8522, 2.4098, 3.3917", \
                  "2.1385, 2.4549, 3.2416, 4.5938");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.17052, 0.22908, 0.4498, 1.0709", \
                  "0.31446, 0.31463, 0.45329, 1.0557", \
                  "0.85114, 0.77918, 0.78981, 1.1127", \
                  "2.8299, 2.4524, 2.0384, 2.1102", \
                  "5.0981, 4.4409, 3.6239, 3.2498");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1297, 1.2645, 1.7299, 2.8337", \
                  "1.0903, 1.1779, 1.4363, 2.2362", \
                  "0.39148, 0.44883, 0.61188, 0.98125", \
                  "0.36682, 0.41519, 0.55126, 0.82768", \
                  "0.36131, 0.40589, 0.53294, 0.79425");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.15803, 0.20033, 0.34856, 0.77087", \
                  "0.15743, 0.19901, 0.34142, 0.76071", \
                  "0.18006, 0.22086, 0.34902, 1.2514", \
                  "0.15084, 0.18114, 0.25909, 0.43602", \
                  "0.14887, 0.18258, 0.2626, 0.42576");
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
                  "1.9165, 1.9914, 2.15, 2.591", \
                  "0.98494, 0.82162, 0.49138, 0.40572", \
                  "2.0136, 1.7813, 1.1742, 0.6345");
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
          values ("0.015151, 0.021152, 0.042989, 0.10803", \
                  "0.010316, 0.015162, 0.033823, 0.091028", \
                  "0.0070281, 0.010065, 0.023124, 0.072012", \
                  "0.0053988, 0.0074871, 0.016032, 0.048637", \
                  "0.0049249, 0.0067438, 0.014034, 0.040819");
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
          values ("0.19109, 0.24034, 0.40838, 0.87919", \
                  "0.42355, 0.47661, 0.64249, 1.1193", \
                  "0.86758, 0.97547, 1.2565, 1.7781", \
                  "1.6322, 1.8528, 2.4097, 3.3911", \
                  "2.1409, 2.4566, 3.2422, 4.5936");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.17024, 0.22765, 0.4483, 1.0695", \
                  "0.32057, 0.31758, 0.45348, 1.0544", \
                  "0.8676, 0.78778, 0.79365, 1.1135", \
                  "2.8702, 2.4725, 2.0473, 2.1143", \
                  "5.1662, 4.4711, 3.6366, 3.2555");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.128, 1.2629, 1.7289, 2.8348", \
                  "1.0949, 1.1845, 1.4441, 2.2414", \
                  "0.39356, 0.45036, 0.61246, 0.98132", \
                  "0.3678, 0.41573, 0.5511, 0.82702", \
                  "0.36262, 0.40668, 0.53288, 0.79361");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.15809, 0.20017, 0.34856, 0.77085", \
                  "0.15765, 0.19927, 0.342, 0.76095", \
                  "0.17943, 0.21982, 0.34774, 1.2527", \
                  "0.14977, 0.18017, 0.25821, 0.43563", \
                  "0.14767, 0.18116, 0.26168, 0.42537");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("2.9041, 2.9989, 3.3255, 4.0991", \
                  "2.478, 2.5804, 2.8539, 3.5465", \
                  "1.7852, 1.8908, 2.0929, 2.5712", \
                  "0.92727, 0.77176, 0.46026, 0.3896", \
                  "1.9188, 1.6991, 1.1231, 0.6099");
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
          values ("0.014858, 0.020836, 0.042627, 0.10761", \
                  "0.010138, 0.014956, 0.033559, 0.090695", \
                  "0.006913, 0.0099398, 0.022963, 0.071771", \
                  "0.0053053, 0.0073901, 0.015925, 0.048499", \
                  "0.0048371, 0.006654, 0.013938, 0.040707");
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
                  "0.16173, 0.24772, 0.4144, 0.71551", \
                  "0.24994, 0.43923, 0.7804, 1.2916", \
                  "0.17908, 0.60518, 1.3145, 2.3007", \
                  "-0.073631, 0.56604, 1.593, 2.9654");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.011662, 0.020253, 0.059357, 0.17111", \
                  "0.030521, 0.041833, 0.0707, 0.17116", \
                  "0.072792, 0.089474, 0.13107, 0.21689", \
                  "0.1797, 0.2047, 0.26572, 0.38636", \
                  "0.28242, 0.31236, 0.38436, 0.52765");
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
                  "0.16173, 0.24772, 0.4144, 0.71551", \
                  "0.24994, 0.43923, 0.7804, 1.2916", \
                  "0.17908, 0.60518, 1.3145, 2.3007", \
                  "-0.073631, 0.56604, 1.593, 2.9654");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.011662, 0.020253, 0.059357, 0.17111", \
                  "0.030521, 0.041833, 0.0707, 0.17116", \
                  "0.072792, 0.089474, 0.13107, 0.21689", \
                  "0.1797, 0.2047, 0.26572, 0.38636", \
                  "0.28242, 0.31236, 0.38436, 0.52765");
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
