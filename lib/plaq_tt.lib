/* PLAQ slices at tt (1.8 V, 25 C), written by plaq.views.liberty from build/charz/tt.json. */
/* Rise delays run from 50% to 50% and fall delays from 20% to 20% of the supply. A Z to 0 output starts at the */
/* residual of the old high rail with the datum at its setup limit, so it never crosses 50%. Slews are 20-80% */
/* rising and 30-10% falling. Setup is the larger of the measured limit and zero. A disable arc's transition */
/* is the falling PC's, which the released rail follows until it floats, and it holds the measured edge alone: */
/* 1 to Z for a slice's old high rail, 0 to Z for a ROM bit's bitline. A setup with no fall_constraint */
/* has no side state in which a late-falling old rail changes the datum. The rise_power of an output is the */
/* net energy that PC gives over the cycle in which that output rises from the opposite datum, in pJ, its */
/* load included. No fall_power is given, so a toggle counts once. */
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
      capacitance : 0.000803631;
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
          values ("0.24102, 1.4432, 6.08", \
                  "0.36302, 1.6393, 6.2646", \
                  "-0.17845, 1.2448, 5.7015");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000813061;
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
          values ("0.24102, 1.4261, 6.0133", \
                  "0.36302, 1.616, 6.2139", \
                  "-0.33021, 1.2448, 5.7015");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00447392;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00287353;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.10911, 0.13868, 0.2412, 0.53204", \
                  "0.29761, 0.35072, 0.47972, 0.77048", \
                  "0.58518, 0.70001, 0.96918, 1.4209", \
                  "1.0155, 1.2576, 1.8098, 2.6995", \
                  "1.2515, 1.5989, 2.381, 3.6204");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.08168, 0.12199, 0.26367, 0.66744", \
                  "0.18993, 0.21168, 0.29713, 0.66344", \
                  "0.67632, 0.63531, 0.66439, 0.85963", \
                  "2.5167, 2.3686, 2.0661, 1.979", \
                  "4.5291, 4.296, 3.8097, 3.2633");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.45954, 0.50535, 0.59046, 0.75337", \
                  "0.04349, 0.09493, 0.23941, 0.57401", \
                  "0.04069, 0.08472, 0.18949, 0.37669", \
                  "0.04369, 0.08496, 0.18324, 0.35729", \
                  "0.04465, 0.0838, 0.17742, 0.34437");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.51813, 0.07282, 0.11794, 0.22354", \
                  "0.14097, 0.17512, 0.29048, 0.40493", \
                  "0.1221, 0.13741, 0.17067, 0.24466", \
                  "0.11622, 0.13108, 0.16474, 0.2293", \
                  "0.1146, 0.13103, 0.16776, 0.23525");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.9634, 2.0476, 2.3776, 3.1955", \
                  "1.6022, 1.685, 1.9293, 2.6036", \
                  "1.109, 1.1583, 1.2822, 1.6963", \
                  "-0.42962, -0.6582, -0.98568, -0.98809", \
                  "-0.2762, -0.6657, -1.3308, -1.7631");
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
          values ("0.013721, 0.021387, 0.049401, 0.13186", \
                  "0.0090217, 0.014201, 0.036644, 0.11188", \
                  "0.0073646, 0.010887, 0.025974, 0.083694", \
                  "0.0065775, 0.0093816, 0.020813, 0.061249", \
                  "0.0063003, 0.0089135, 0.019369, 0.054846");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.0029015;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.10855, 0.13811, 0.24063, 0.53145", \
                  "0.29679, 0.35001, 0.47918, 0.76992", \
                  "0.58377, 0.69886, 0.96833, 1.4203", \
                  "1.0132, 1.2557, 1.8084, 2.6986", \
                  "1.2484, 1.5963, 2.3793, 3.6193");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.0817, 0.12196, 0.26367, 0.66745", \
                  "0.19073, 0.21236, 0.29742, 0.66345", \
                  "0.67864, 0.63705, 0.66544, 0.86008", \
                  "2.5211, 2.3723, 2.0686, 1.9802", \
                  "4.5356, 4.3013, 3.8131, 3.2652");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.46437, 0.50649, 0.59138, 0.7537", \
                  "0.04367, 0.09526, 0.23999, 0.57451", \
                  "0.04072, 0.08475, 0.18949, 0.37667", \
                  "0.04372, 0.08492, 0.18316, 0.3572", \
                  "0.0448, 0.0838, 0.17733, 0.34427");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.52244, 0.07277, 0.11781, 0.22362", \
                  "0.14209, 0.17656, 0.29167, 0.40496", \
                  "0.12247, 0.13762, 0.17076, 0.24471", \
                  "0.11635, 0.13118, 0.16479, 0.22933", \
                  "0.11463, 0.13106, 0.16779, 0.23528");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.9605, 2.0461, 2.377, 3.1953", \
                  "1.5781, 1.6715, 1.9246, 2.6022", \
                  "1.0753, 1.1344, 1.2703, 1.691", \
                  "-0.43398, -0.66266, -0.9886, -0.98995", \
                  "-0.2866, -0.6748, -1.3359, -1.7657");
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
          values ("0.013562, 0.021226, 0.049237, 0.1317", \
                  "0.0089025, 0.014078, 0.036497, 0.11172", \
                  "0.0072577, 0.010788, 0.02587, 0.083561", \
                  "0.0064712, 0.0092918, 0.020729, 0.061152", \
                  "0.0061945, 0.0088267, 0.019291, 0.054761");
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
      capacitance : 0.000699456;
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
          values ("0.25308, 1.4859, 6.2577", \
                  "0.39333, 1.7091, 6.4164", \
                  "-0.17845, 1.3825, 5.8548");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000794769;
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
          values ("0.24102, 1.4432, 6.0578", \
                  "0.33271, 1.6393, 6.2646", \
                  "-0.33021, 1.2448, 5.7015");
        }
      }
    }
    pin (B) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00087079;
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
          values ("-6.7782, -3.6667, -7.6667", \
                  "0.12057, 1.4066, 5.6318", \
                  "-0.48197, 0.9694, 5.2415");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000749335;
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
          values ("0.25911, 1.4859, 6.241", \
                  "0.2418, 1.5229, 5.9102", \
                  "-0.93724, 0.83171, 5.0882");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00519344;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00557202;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.12832, 0.16072, 0.27297, 0.5909", \
                  "0.32753, 0.37737, 0.50517, 0.82462", \
                  "0.64034, 0.74528, 1.0055, 1.4653", \
                  "1.1208, 1.3405, 1.8661, 2.749", \
                  "1.3981, 1.7125, 2.4544, 3.6757");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.10433, 0.14798, 0.29877, 0.72774", \
                  "0.19237, 0.21476, 0.31349, 0.71573", \
                  "0.64116, 0.61559, 0.6592, 0.86669", \
                  "2.4381, 2.307, 2.0249, 1.9581", \
                  "4.4146, 4.2086, 3.7523, 3.225");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.78257, 0.84083, 1.0207, 1.4405", \
                  "0.35661, 0.49631, 0.73414, 1.1093", \
                  "0.15973, 0.2114, 0.34361, 0.59552", \
                  "0.15535, 0.2019, 0.31968, 0.53838", \
                  "0.15433, 0.19828, 0.30977, 0.51824");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.08012, 0.10582, 0.20966, 0.4887", \
                  "0.35032, 0.38276, 0.1776, 0.45133", \
                  "0.16576, 0.18854, 0.24972, 0.43696", \
                  "0.14441, 0.16414, 0.21475, 0.3233", \
                  "0.14183, 0.16341, 0.21756, 0.32393");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.9847, 2.0736, 2.4049, 3.2168", \
                  "1.6285, 1.7056, 1.9498, 2.6228", \
                  "1.1251, 1.1684, 1.2933, 1.7092", \
                  "-0.52015, -0.71136, -0.99879, -0.98121", \
                  "-0.4318, -0.7629, -1.3661, -1.7644");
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
          values ("0.016957, 0.024792, 0.053294, 0.13699", \
                  "0.011222, 0.016808, 0.040438, 0.1171", \
                  "0.0088308, 0.012537, 0.028228, 0.088157", \
                  "0.0077345, 0.010644, 0.022316, 0.063575", \
                  "0.0073748, 0.010075, 0.020695, 0.05667");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00415168;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.13174, 0.16198, 0.27012, 0.58816", \
                  "0.34217, 0.38699, 0.5042, 0.82189", \
                  "0.68878, 0.78232, 1.0218, 1.4624", \
                  "1.2457, 1.4375, 1.921, 2.7618", \
                  "1.5883, 1.8602, 2.5402, 3.7079");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.11077, 0.15186, 0.2971, 0.72612", \
                  "0.21072, 0.23048, 0.32263, 0.71402", \
                  "0.64974, 0.63267, 0.68295, 0.867", \
                  "2.4205, 2.2975, 2.0329, 1.9946", \
                  "4.3751, 4.1825, 3.7482, 3.2572");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.78125, 0.83956, 1.0196, 1.4405", \
                  "0.3638, 0.50071, 0.73601, 1.1102", \
                  "0.16146, 0.21252, 0.34415, 0.59573", \
                  "0.15662, 0.20278, 0.32021, 0.53865", \
                  "0.15566, 0.19919, 0.31035, 0.51856");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.08041, 0.10597, 0.20984, 0.48886", \
                  "0.34601, 0.37692, 0.17728, 0.45148", \
                  "0.16109, 0.18432, 0.24731, 0.43542", \
                  "0.14063, 0.16043, 0.21276, 0.32228", \
                  "0.13811, 0.15984, 0.21556, 0.32279");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.9799, 2.0698, 2.4021, 3.2147", \
                  "1.6057, 1.6915, 1.9435, 2.6197", \
                  "1.0935, 1.1453, 1.2806, 1.7027", \
                  "-0.51665, -0.7106, -1.0005, -0.98382", \
                  "-0.4286, -0.7626, -1.3675, -1.767");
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
          values ("0.018785, 0.026626, 0.054924, 0.1377", \
                  "0.012432, 0.018144, 0.041635, 0.11739", \
                  "0.0096858, 0.013564, 0.029393, 0.088408", \
                  "0.0084036, 0.011491, 0.023342, 0.06447", \
                  "0.0080485, 0.01092, 0.021719, 0.057694");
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
      capacitance : 0.000956968;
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
          values ("-6.6154, 1.2296, 5.2635", \
                  "-8.3651, -5.25, 4.8979", \
                  "-21.728, -18.583, -15.917");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000959042;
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
          values ("-6.9893, -3.6667, -7.6667", \
                  "-8.6379, -5.25, -9.25", \
                  "-22.032, -18.583, -15.917");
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
          values ("0.23499, 1.4688, 6.2133", \
                  "0.21149, 1.616, 6.2899", \
                  "-1.8478, 1.1071, 5.5482");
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
          values ("0.27721, 1.5714, 6.5743", \
                  "0.45394, 1.779, 6.6695", \
                  "0.12507, 1.5202, 6.1615");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00588872;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.0043481;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.14177, 0.17493, 0.28875, 0.6088", \
                  "0.35007, 0.39623, 0.51922, 0.84115", \
                  "0.69699, 0.79092, 1.0348, 1.4831", \
                  "1.2551, 1.4466, 1.9317, 2.785", \
                  "1.5987, 1.8699, 2.5507, 3.7275");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.12308, 0.16716, 0.31881, 0.74883", \
                  "0.21313, 0.23255, 0.33316, 0.73659", \
                  "0.64868, 0.63273, 0.68053, 0.88554", \
                  "2.4203, 2.2959, 2.026, 1.9797", \
                  "4.3766, 4.1824, 3.7422, 3.2381");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.797, 0.85252, 1.0307, 1.4511", \
                  "0.34685, 0.49483, 0.73246, 1.108", \
                  "0.19278, 0.23732, 0.35934, 0.60454", \
                  "0.18822, 0.22838, 0.33739, 0.54933", \
                  "0.18762, 0.22521, 0.32825, 0.52977");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.09479, 0.12166, 0.22647, 0.50485", \
                  "0.28414, 0.31406, 0.1858, 0.45726", \
                  "0.13125, 0.15909, 0.23078, 0.41785", \
                  "0.12035, 0.14566, 0.20217, 0.31614", \
                  "0.11858, 0.1448, 0.2019, 0.31687");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.9924, 2.0821, 2.4133, 3.2232", \
                  "1.6393, 1.7134, 1.9559, 2.6281", \
                  "1.1367, 1.1763, 1.2986, 1.7134", \
                  "-0.53914, -0.72285, -1.0011, -0.97868", \
                  "-0.4627, -0.7834, -1.3735, -1.7638");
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
          values ("0.020279, 0.02825, 0.056993, 0.141", \
                  "0.01348, 0.019373, 0.043612, 0.12074", \
                  "0.010465, 0.014389, 0.030499, 0.0912", \
                  "0.0091015, 0.012198, 0.024118, 0.065729", \
                  "0.0087282, 0.011603, 0.022436, 0.058659");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00418683;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.13299, 0.16622, 0.28024, 0.60077", \
                  "0.33909, 0.38651, 0.51136, 0.83285", \
                  "0.6784, 0.77481, 1.0225, 1.4742", \
                  "1.2208, 1.4179, 1.9112, 2.7707", \
                  "1.5521, 1.8313, 2.5239, 3.7095");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.12148, 0.16539, 0.31753, 0.7478", \
                  "0.22633, 0.24283, 0.33657, 0.73524", \
                  "0.6865, 0.66132, 0.69669, 0.8923", \
                  "2.5039, 2.3615, 2.0682, 2.0004", \
                  "4.5007, 4.2781, 3.8023, 3.2711");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.79605, 0.85181, 1.0317, 1.4551", \
                  "0.43464, 0.54647, 0.75754, 1.1235", \
                  "0.20315, 0.24621, 0.36532, 0.60833", \
                  "0.19726, 0.23576, 0.34174, 0.55154", \
                  "0.19681, 0.23272, 0.33259, 0.53192");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.09458, 0.12146, 0.22654, 0.50519", \
                  "0.29628, 0.18554, 0.18343, 0.46285", \
                  "0.13182, 0.15768, 0.23367, 0.42305", \
                  "0.11897, 0.14279, 0.20132, 0.31563", \
                  "0.11682, 0.14175, 0.2006, 0.31625");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.9829, 2.0766, 2.4111, 3.222", \
                  "1.5591, 1.6647, 1.9374, 2.6226", \
                  "1.0207, 1.0895, 1.252, 1.6922", \
                  "-0.554, -0.73847, -1.0127, -0.98655", \
                  "-0.4973, -0.8152, -1.3932, -1.7744");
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
          values ("0.019038, 0.026991, 0.055732, 0.13981", \
                  "0.012703, 0.01841, 0.042318, 0.11944", \
                  "0.010089, 0.013894, 0.029708, 0.089955", \
                  "0.0088897, 0.01191, 0.023636, 0.06493", \
                  "0.0085592, 0.01137, 0.022043, 0.058009");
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
                  "0.066308, 0.13789, 0.27664, 0.49899", \
                  "-0.012219, 0.14436, 0.42599, 0.84985", \
                  "-0.49616, -0.14502, 0.43622, 1.2478", \
                  "-1.1265, -0.59983, 0.23986, 1.3647");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.008706, 0.013741, 0.03443, 0.09945", \
                  "0.024993, 0.033638, 0.054662, 0.10133", \
                  "0.062482, 0.075919, 0.10779, 0.16954", \
                  "0.15526, 0.17461, 0.22273, 0.31492", \
                  "0.24437, 0.26919, 0.32621, 0.4372");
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
                  "0.066308, 0.13789, 0.27664, 0.49899", \
                  "-0.012219, 0.14436, 0.42599, 0.84985", \
                  "-0.49616, -0.14502, 0.43622, 1.2478", \
                  "-1.1265, -0.59983, 0.23986, 1.3647");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.008706, 0.013741, 0.03443, 0.09945", \
                  "0.024993, 0.033638, 0.054662, 0.10133", \
                  "0.062482, 0.075919, 0.10779, 0.16954", \
                  "0.15526, 0.17461, 0.22273, 0.31492", \
                  "0.24437, 0.26919, 0.32621, 0.4372");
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
