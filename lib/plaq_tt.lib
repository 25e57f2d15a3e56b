/* PLAQ slices at tt (1.8 V, 25 C), written by plaq.views.liberty from build/charz/tt.json. */
/* Rise delays run from 50% to 50% and fall delays from 20% to 20% of the supply. A Z to 0 output starts at the */
/* residual of the old high rail with the datum at its setup limit, so it never crosses 50%. Slews are 20-80% */
/* rising and 30-10% falling. Setup is the larger of the measured limit and zero. A disable arc's transition */
/* is the falling PC's, which the released rail follows until it floats, and it holds the measured edge alone: */
/* 1 to Z for a slice's old high rail, 0 to Z for a ROM bit's bitline. A setup with no fall_constraint */
/* has no side state in which a late-falling old rail changes the datum. The rise_power of an output is the */
/* net energy that PC gives from the wait in which that output rises from the opposite datum until PC is */
/* back at 0 V, in pJ, its load included. No fall_power is given, so a toggle counts once. */
library (plaq_tt) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  operating_conditions (tt) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : tt;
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
      capacitance : 0.000811242;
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
          values ("0.25283, 1.4751, 6.2165", \
                  "1.3333, 1.6837, 6.4144", \
                  "6.6667, 6.6667, 6.6667");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000813735;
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
          values ("0.25283, 1.456, 6.1173", \
                  "1.3333, 1.6532, 6.4141", \
                  "6.6667, 6.6667, 6.6667");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00473647;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00300579;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.11207, 0.14168, 0.2443, 0.53531", \
                  "0.30334, 0.35532, 0.4828, 0.77368", \
                  "0.59699, 0.70909, 0.97509, 1.4245", \
                  "1.0384, 1.2749, 1.8207, 2.706", \
                  "1.283, 1.6232, 2.3958, 3.629");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.08473, 0.12525, 0.26687, 0.67061", \
                  "0.18988, 0.21186, 0.29883, 0.66652", \
                  "0.66742, 0.63039, 0.66332, 0.86048", \
                  "2.4972, 2.3532, 2.0572, 1.9775", \
                  "4.5008, 4.2745, 3.7968, 3.2585");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.46799, 0.50918, 0.59222, 0.75463", \
                  "0.0466, 0.098, 0.24263, 0.57641", \
                  "0.04376, 0.0867, 0.19125, 0.37757", \
                  "0.0464, 0.08661, 0.18422, 0.35824", \
                  "0.04706, 0.08508, 0.17791, 0.34533");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.52404, 0.07464, 0.11928, 0.22515", \
                  "0.14446, 0.18222, 0.29688, 0.40638", \
                  "0.12513, 0.13815, 0.17198, 0.2446", \
                  "0.11827, 0.13148, 0.16493, 0.22978", \
                  "0.11608, 0.13104, 0.16814, 0.23634");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.9663, 2.0514, 2.3818, 3.1989", \
                  "1.6073, 1.6884, 1.9326, 2.6068", \
                  "1.1112, 1.1595, 1.2839, 1.6985", \
                  "-0.45097, -0.67077, -0.98897, -0.98698", \
                  "-0.3112, -0.6875, -1.3389, -1.7639");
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
          values ("0.012534, 0.019513, 0.045504, 0.12487", \
                  "0.0075712, 0.012088, 0.032171, 0.10036", \
                  "0.0056598, 0.0084318, 0.021032, 0.071809", \
                  "0.0046611, 0.0066267, 0.01532, 0.048438", \
                  "0.0042866, 0.0060234, 0.013612, 0.041483");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00302763;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.11193, 0.14153, 0.24412, 0.53509", \
                  "0.30329, 0.35524, 0.48267, 0.77352", \
                  "0.59714, 0.70914, 0.97505, 1.4244", \
                  "1.039, 1.2752, 1.8209, 2.706", \
                  "1.2839, 1.6238, 2.3962, 3.6291");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.08461, 0.12515, 0.26678, 0.67052", \
                  "0.1895, 0.2116, 0.29867, 0.66642", \
                  "0.66636, 0.62959, 0.6629, 0.86028", \
                  "2.4945, 2.3512, 2.056, 1.9769", \
                  "4.4966, 4.2714, 3.795, 3.2575");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.46832, 0.509, 0.59196, 0.75432", \
                  "0.04586, 0.09729, 0.24192, 0.57595", \
                  "0.04301, 0.08597, 0.19072, 0.3772", \
                  "0.04557, 0.08578, 0.18366, 0.35788", \
                  "0.04624, 0.0842, 0.17732, 0.34495");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.52544, 0.0746, 0.11925, 0.225", \
                  "0.14405, 0.18164, 0.29649, 0.40643", \
                  "0.12489, 0.13795, 0.17196, 0.24448", \
                  "0.11815, 0.13134, 0.16491, 0.22983", \
                  "0.11601, 0.13091, 0.1683, 0.23636");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.9632, 2.0497, 2.381, 3.1985", \
                  "1.5839, 1.675, 1.9277, 2.6053", \
                  "1.0782, 1.1359, 1.272, 1.6932", \
                  "-0.45452, -0.6746, -0.99178, -0.98892", \
                  "-0.32, -0.6956, -1.3437, -1.7664");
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
          values ("0.012443, 0.019414, 0.045392, 0.12474", \
                  "0.0075266, 0.012031, 0.032093, 0.10027", \
                  "0.005643, 0.0083984, 0.020983, 0.071742", \
                  "0.0046702, 0.00661, 0.015286, 0.048395", \
                  "0.0043056, 0.0060127, 0.013582, 0.041445");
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
      capacitance : 0.000764364;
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
          values ("0.25283, 1.4941, 6.316", \
                  "1.3333, 1.6876, 6.4247", \
                  "6.6667, 6.6667, 6.6667");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000836947;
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
          values ("0.23324, 1.426, 6.0126", \
                  "1.3333, 1.6214, 6.3094", \
                  "6.6667, 6.6667, 6.6667");
        }
      }
    }
    pin (B) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000824954;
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
          values ("0.16465, 1.1856, 5.0181", \
                  "1.3333, 1.5065, 5.9087", \
                  "6.6667, 6.6667, 6.6667");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000831338;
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
          values ("0.25283, 1.4751, 6.2165", \
                  "1.3333, 1.4951, 5.8207", \
                  "6.6667, 6.6667, 6.6667");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.005868;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00579378;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.13218, 0.16467, 0.27698, 0.59489", \
                  "0.3334, 0.38241, 0.50889, 0.82852", \
                  "0.65189, 0.75492, 1.0121, 1.4695", \
                  "1.1445, 1.3591, 1.8781, 2.7562", \
                  "1.4312, 1.7384, 2.4709, 3.6852");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.10809, 0.15174, 0.30258, 0.73159", \
                  "0.19605, 0.2177, 0.31688, 0.71954", \
                  "0.64266, 0.61848, 0.66252, 0.86968", \
                  "2.4358, 2.3055, 2.0252, 1.9615", \
                  "4.4095, 4.2049, 3.751, 3.2274");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.78938, 0.84695, 1.0264, 1.4458", \
                  "0.38626, 0.51489, 0.74306, 1.1159", \
                  "0.16802, 0.21832, 0.34857, 0.59922", \
                  "0.16337, 0.20842, 0.32433, 0.54156", \
                  "0.16194, 0.20451, 0.31425, 0.5213");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.08307, 0.1093, 0.21307, 0.49185", \
                  "0.35617, 0.37739, 0.17974, 0.45521", \
                  "0.1692, 0.18958, 0.25191, 0.44073", \
                  "0.14647, 0.1655, 0.21508, 0.32418", \
                  "0.14266, 0.16374, 0.21788, 0.32477");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.9953, 2.0835, 2.4134, 3.223", \
                  "1.6672, 1.7313, 1.9632, 2.6303", \
                  "1.1824, 1.2102, 1.3167, 1.7219", \
                  "-0.53022, -0.71541, -0.99659, -0.97592", \
                  "-0.4447, -0.7693, -1.366, -1.76");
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
          values ("0.015679, 0.022866, 0.049424, 0.13009", \
                  "0.0095789, 0.014544, 0.035842, 0.10546", \
                  "0.0068446, 0.0098453, 0.023096, 0.076109", \
                  "0.0054987, 0.0076111, 0.016583, 0.050549", \
                  "0.0050402, 0.0068999, 0.014689, 0.04308");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00432927;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.13168, 0.16185, 0.2656, 0.55817", \
                  "0.34237, 0.38702, 0.50404, 0.79624", \
                  "0.68956, 0.78275, 1.0218, 1.4518", \
                  "1.2475, 1.4386, 1.9213, 2.7616", \
                  "1.5908, 1.8619, 2.5407, 3.7077");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.11391, 0.15496, 0.2971, 0.70157", \
                  "0.21643, 0.23517, 0.32641, 0.69734", \
                  "0.65898, 0.64166, 0.68961, 0.88579", \
                  "2.4366, 2.3111, 2.0434, 2.0025", \
                  "4.3991, 4.2019, 3.7618, 3.2673");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.7874, 0.84506, 1.0257, 1.4509", \
                  "0.4575, 0.56215, 0.76884, 1.1317", \
                  "0.19911, 0.24356, 0.36424, 0.6083", \
                  "0.19104, 0.23064, 0.33827, 0.54921", \
                  "0.18995, 0.22691, 0.32856, 0.52907");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.0826, 0.10878, 0.21263, 0.49145", \
                  "0.35843, 0.37138, 0.17871, 0.45499", \
                  "0.16694, 0.18747, 0.24972, 0.43804", \
                  "0.14384, 0.16347, 0.21389, 0.32327", \
                  "0.14039, 0.16154, 0.2169, 0.32385");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.9845, 2.0766, 2.4101, 3.2212", \
                  "1.5797, 1.6773, 1.9422, 2.6237", \
                  "1.0476, 1.1103, 1.2637, 1.6977", \
                  "-0.55007, -0.73432, -1.01, -0.98501", \
                  "-0.4888, -0.807, -1.3883, -1.772");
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
          values ("0.016745, 0.023905, 0.050231, 0.12998", \
                  "0.010253, 0.015246, 0.036243, 0.10495", \
                  "0.0073424, 0.010454, 0.02372, 0.075626", \
                  "0.0059086, 0.0081566, 0.017235, 0.050955", \
                  "0.0054733, 0.0074697, 0.015377, 0.043675");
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
      capacitance : 0.000956969;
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
          values ("0.066667, 1.2268, 5.298", \
                  "1.3333, 1.3333, 4.9022", \
                  "6.6667, 6.6667, 6.6667");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000959044;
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
          values ("0.15485, 1.1627, 4.9212", \
                  "1.3333, 1.3333, 4.4424", \
                  "6.6667, 6.6667, 6.6667");
        }
      }
    }
    pin (B) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.0019798;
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
          values ("0.26263, 1.5381, 6.4297", \
                  "1.3333, 1.6965, 6.4297", \
                  "6.6667, 6.6667, 6.6667");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00200155;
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
          values ("0.28223, 1.5691, 6.6267", \
                  "1.3333, 1.7881, 6.7256", \
                  "6.6667, 6.6667, 6.6667");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00588922;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00434915;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.14178, 0.17494, 0.28877, 0.60881", \
                  "0.35008, 0.39624, 0.51923, 0.84116", \
                  "0.69701, 0.79094, 1.0348, 1.4831", \
                  "1.2552, 1.4466, 1.9318, 2.785", \
                  "1.5988, 1.87, 2.5508, 3.7276");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.12481, 0.16157, 0.31338, 0.74535", \
                  "0.29094, 0.2862, 0.35063, 0.73209", \
                  "0.87494, 0.7832, 0.75561, 0.91337", \
                  "2.9748, 2.6562, 2.2216, 2.0665", \
                  "5.2835, 4.7353, 4.0287, 3.38");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.79704, 0.85283, 1.0324, 1.4551", \
                  "0.41613, 0.53707, 0.75314, 1.1215", \
                  "0.20124, 0.24474, 0.36464, 0.60824", \
                  "0.19607, 0.23492, 0.34153, 0.55173", \
                  "0.19537, 0.23173, 0.33232, 0.53208");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.09479, 0.12166, 0.22648, 0.50351", \
                  "0.18688, 0.27172, 0.31691, 0.43963", \
                  "0.13746, 0.15647, 0.22385, 0.40232", \
                  "0.13566, 0.15423, 0.208, 0.31743", \
                  "0.13562, 0.15615, 0.21212, 0.3196");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.9923, 2.082, 2.4133, 3.2232", \
                  "1.6393, 1.7134, 1.9558, 2.6281", \
                  "1.1367, 1.1763, 1.2986, 1.7134", \
                  "-0.53948, -0.72304, -1.0012, -0.97869", \
                  "-0.4632, -0.7837, -1.3737, -1.7638");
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
          values ("0.017666, 0.024947, 0.051702, 0.13266", \
                  "0.01079, 0.015969, 0.037715, 0.10773", \
                  "0.0076225, 0.01079, 0.024347, 0.077932", \
                  "0.0060885, 0.0083611, 0.017532, 0.051745", \
                  "0.0056353, 0.0076503, 0.015618, 0.044185");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00418791;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.14076, 0.17382, 0.28745, 0.60721", \
                  "0.34953, 0.3956, 0.51838, 0.83995", \
                  "0.69695, 0.79068, 1.0343, 1.4823", \
                  "1.2561, 1.4471, 1.9317, 2.7846", \
                  "1.6006, 1.8711, 2.5511, 3.7273");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1253, 0.16126, 0.31274, 0.74478", \
                  "0.29598, 0.28913, 0.35154, 0.73164", \
                  "0.88723, 0.79017, 0.75901, 0.91477", \
                  "3.0051, 2.6716, 2.2292, 2.07", \
                  "5.3361, 4.7587, 4.039, 3.3853");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.79605, 0.85181, 1.0317, 1.4551", \
                  "0.43488, 0.54653, 0.75757, 1.1235", \
                  "0.20319, 0.24622, 0.36534, 0.60834", \
                  "0.1973, 0.23574, 0.34174, 0.55154", \
                  "0.19685, 0.23269, 0.33257, 0.53189");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.09458, 0.12142, 0.22632, 0.50335", \
                  "0.18755, 0.27253, 0.31312, 0.43954", \
                  "0.13771, 0.15685, 0.22345, 0.40125", \
                  "0.13609, 0.155, 0.20819, 0.31709", \
                  "0.13586, 0.15688, 0.21229, 0.31935");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.9829, 2.0766, 2.4111, 3.222", \
                  "1.5592, 1.6647, 1.9374, 2.6226", \
                  "1.0207, 1.0895, 1.252, 1.6922", \
                  "-0.55419, -0.73857, -1.0128, -0.98659", \
                  "-0.4976, -0.8153, -1.3934, -1.7744");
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
          values ("0.017326, 0.02458, 0.051282, 0.13217", \
                  "0.010597, 0.015748, 0.037418, 0.10735", \
                  "0.0074822, 0.010641, 0.024167, 0.077666", \
                  "0.0059653, 0.0082341, 0.017395, 0.051578", \
                  "0.0055162, 0.0075287, 0.01549, 0.04404");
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
      capacitance : 0.000912347;
    }
    pin (BL) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000400244;
      max_capacitance : 0.03;
      function : "0";
      three_state : "!WL";
      timing () {
        related_pin : "WL";
        timing_type : three_state_enable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.042613, 0.068757, 0.13118, 0.30589", \
                  "0.066308, 0.13794, 0.27664, 0.49899", \
                  "-0.012156, 0.14427, 0.42606, 0.84964", \
                  "-0.49616, -0.14501, 0.43632, 1.2478", \
                  "-1.1265, -0.59976, 0.23989, 1.3647");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.008706, 0.013741, 0.03443, 0.09945", \
                  "0.024993, 0.033418, 0.054625, 0.10132", \
                  "0.061611, 0.074612, 0.10689, 0.16964", \
                  "0.15527, 0.17527, 0.22301, 0.31486", \
                  "0.24437, 0.26901, 0.32645, 0.43686");
        }
      }
      timing () {
        related_pin : "WL";
        timing_type : three_state_disable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("-0.10227, -0.10227, -0.10227, -0.10227", \
                  "-0.61392, -0.61392, -0.61392, -0.61392", \
                  "-2.0465, -2.0465, -2.0465, -2.0465", \
                  "-6.1398, -6.1398, -6.1398, -6.1398", \
                  "-10.233, -10.233, -10.233, -10.233");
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
      capacitance : 0.000400242;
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
      capacitance : 0.000912347;
    }
    pin (BL) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000400242;
      max_capacitance : 0.03;
      function : "0";
      three_state : "1";
    }
    pin (BL_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000400242;
      max_capacitance : 0.03;
      function : "0";
      three_state : "!WL";
      timing () {
        related_pin : "WL";
        timing_type : three_state_enable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.042613, 0.068757, 0.13118, 0.30589", \
                  "0.066308, 0.13794, 0.27664, 0.49899", \
                  "-0.012156, 0.14427, 0.42606, 0.84964", \
                  "-0.49616, -0.14501, 0.43632, 1.2478", \
                  "-1.1265, -0.59976, 0.23989, 1.3647");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.008706, 0.013741, 0.03443, 0.09945", \
                  "0.024993, 0.033418, 0.054625, 0.10132", \
                  "0.061611, 0.074612, 0.10689, 0.16964", \
                  "0.15527, 0.17527, 0.22301, 0.31486", \
                  "0.24437, 0.26901, 0.32645, 0.43686");
        }
      }
      timing () {
        related_pin : "WL";
        timing_type : three_state_disable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("-0.10227, -0.10227, -0.10227, -0.10227", \
                  "-0.61392, -0.61392, -0.61392, -0.61392", \
                  "-2.0465, -2.0465, -2.0465, -2.0465", \
                  "-6.1398, -6.1398, -6.1398, -6.1398", \
                  "-10.233, -10.233, -10.233, -10.233");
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
