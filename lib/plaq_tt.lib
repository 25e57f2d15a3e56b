/* PLAQ slices at tt (1.8 V, 25 C), written by plaq.views.liberty from build/charz/tt.json. */
/* Rise delays run from 50% to 50% and fall delays from 20% to 20% of the supply. A Z to 0 output starts at the */
/* residual of the old high rail with the datum at its setup limit, so it never crosses 50%. Slews are 20-80% */
/* rising and 30-10% falling. Setup is the larger of the measured limit and zero. A disable arc's transition */
/* is the falling PC's, which the released rail follows until it floats. A setup with no fall_constraint */
/* has no side state in which a late-falling old rail changes the datum. */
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
          values ("0.24102, 1.4432, 6.0744", \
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
                  "1.0154, 1.2576, 1.8098, 2.6995", \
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
          values ("0.51813, 0.07281, 0.11794, 0.22354", \
                  "0.14097, 0.17512, 0.29048, 0.40493", \
                  "0.1221, 0.13741, 0.17067, 0.24466", \
                  "0.11622, 0.13108, 0.16474, 0.2293", \
                  "0.1146, 0.13103, 0.16776, 0.23525");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.9634, 2.0476, 2.3776, 3.1955", \
                  "1.6022, 1.685, 1.9293, 2.6036", \
                  "1.109, 1.1583, 1.2822, 1.6963", \
                  "-0.42962, -0.65821, -0.98568, -0.9881", \
                  "-0.2762, -0.6657, -1.3308, -1.7631");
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
          values ("1.9634, 2.0476, 2.3776, 3.1955", \
                  "1.6022, 1.685, 1.9293, 2.6036", \
                  "1.109, 1.1583, 1.2822, 1.6963", \
                  "-0.42962, -0.65821, -0.98568, -0.9881", \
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
          values ("0.46437, 0.50648, 0.59138, 0.7537", \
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
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.9605, 2.0461, 2.377, 3.1953", \
                  "1.5781, 1.6715, 1.9246, 2.6022", \
                  "1.0753, 1.1344, 1.2703, 1.691", \
                  "-0.43398, -0.66267, -0.9886, -0.98995", \
                  "-0.2866, -0.6748, -1.3359, -1.7657");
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
          values ("1.9605, 2.0461, 2.377, 3.1953", \
                  "1.5781, 1.6715, 1.9246, 2.6022", \
                  "1.0753, 1.1344, 1.2703, 1.691", \
                  "-0.43398, -0.66267, -0.9886, -0.98995", \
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
      capacitance : 0.000699493;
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
          values ("0.25308, 1.4859, 6.2466", \
                  "0.39333, 1.7091, 6.4164", \
                  "-0.17845, 1.3825, 5.8548");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000794683;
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
      capacitance : 0.000870728;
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
      capacitance : 0.000749336;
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
                  "0.2418, 1.5229, 5.8849", \
                  "-0.93724, 0.83171, 5.0882");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00519364;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00556932;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.12833, 0.16072, 0.27298, 0.5909", \
                  "0.32753, 0.37738, 0.50518, 0.82462", \
                  "0.64035, 0.74529, 1.0055, 1.4653", \
                  "1.1208, 1.3405, 1.8661, 2.749", \
                  "1.3981, 1.7125, 2.4544, 3.6757");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.10434, 0.14798, 0.29878, 0.72774", \
                  "0.19237, 0.21476, 0.3135, 0.71574", \
                  "0.64115, 0.61559, 0.6592, 0.86669", \
                  "2.4381, 2.307, 2.0249, 1.9581", \
                  "4.4145, 4.2085, 3.7523, 3.225");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.7826, 0.84086, 1.0207, 1.4406", \
                  "0.35664, 0.49635, 0.73415, 1.1093", \
                  "0.15973, 0.2114, 0.34361, 0.59552", \
                  "0.15535, 0.20191, 0.31968, 0.53838", \
                  "0.15433, 0.19829, 0.30978, 0.51824");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.08014, 0.10585, 0.2097, 0.48873", \
                  "0.35033, 0.38277, 0.17762, 0.45135", \
                  "0.16573, 0.18853, 0.2497, 0.43695", \
                  "0.14439, 0.16413, 0.21475, 0.32329", \
                  "0.14181, 0.1634, 0.21755, 0.32392");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.9847, 2.0736, 2.4049, 3.2168", \
                  "1.6284, 1.7056, 1.9498, 2.6228", \
                  "1.1251, 1.1684, 1.2933, 1.7092", \
                  "-0.52009, -0.71136, -0.99885, -0.98119", \
                  "-0.4319, -0.7631, -1.3662, -1.7644");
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
          values ("1.9847, 2.0736, 2.4049, 3.2168", \
                  "1.6284, 1.7056, 1.9498, 2.6228", \
                  "1.1251, 1.1684, 1.2933, 1.7092", \
                  "-0.52009, -0.71136, -0.99885, -0.98119", \
                  "-0.4319, -0.7631, -1.3662, -1.7644");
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
      capacitance : 0.00415073;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.13168, 0.16191, 0.27015, 0.58819", \
                  "0.34205, 0.38689, 0.50413, 0.82192", \
                  "0.68853, 0.7821, 1.0217, 1.4625", \
                  "1.2452, 1.437, 1.9207, 2.7616", \
                  "1.5875, 1.8596, 2.5398, 3.7077");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.11072, 0.15181, 0.29714, 0.72616", \
                  "0.21076, 0.2305, 0.32261, 0.71407", \
                  "0.64994, 0.6328, 0.68301, 0.86703", \
                  "2.421, 2.2979, 2.0332, 1.9947", \
                  "4.3759, 4.1831, 3.7486, 3.2573");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.78126, 0.83958, 1.0196, 1.4405", \
                  "0.36395, 0.50079, 0.73605, 1.1103", \
                  "0.16153, 0.21257, 0.34419, 0.59576", \
                  "0.15668, 0.20283, 0.32025, 0.53867", \
                  "0.15572, 0.19923, 0.31038, 0.51858");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.08041, 0.10597, 0.20983, 0.48885", \
                  "0.34594, 0.37676, 0.17726, 0.45147", \
                  "0.16108, 0.18428, 0.24729, 0.43541", \
                  "0.14061, 0.16041, 0.21274, 0.32227", \
                  "0.13809, 0.15981, 0.21554, 0.32278");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.9799, 2.0699, 2.4022, 3.2147", \
                  "1.6058, 1.6916, 1.9435, 2.6198", \
                  "1.0935, 1.1454, 1.2806, 1.7028", \
                  "-0.5169, -0.7107, -1.0005, -0.98383", \
                  "-0.429, -0.7628, -1.3676, -1.7668");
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
          values ("1.9799, 2.0699, 2.4022, 3.2147", \
                  "1.6058, 1.6916, 1.9435, 2.6198", \
                  "1.0935, 1.1454, 1.2806, 1.7028", \
                  "-0.5169, -0.7107, -1.0005, -0.98383", \
                  "-0.429, -0.7628, -1.3676, -1.7668");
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
      capacitance : 0.00095696;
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
          values ("-6.5611, 1.2381, 5.3191", \
                  "-8.3651, -5.25, 4.9485", \
                  "-21.728, -18.583, -15.917");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000959036;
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
      capacitance : 0.00198016;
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
          values ("0.22896, 1.4603, 6.1744", \
                  "0.18118, 1.616, 6.2393", \
                  "-2.6066, 1.1071, 5.5482");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00200157;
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
          values ("0.27721, 1.5799, 6.591", \
                  "0.45394, 1.779, 6.6695", \
                  "-0.026693, 1.5202, 6.1615");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00584022;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00435821;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.14166, 0.17484, 0.28871, 0.60882", \
                  "0.34989, 0.39606, 0.51908, 0.84104", \
                  "0.69676, 0.79071, 1.0346, 1.4829", \
                  "1.2549, 1.4464, 1.9315, 2.7848", \
                  "1.5985, 1.8698, 2.5506, 3.7273");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1233, 0.16739, 0.31905, 0.74909", \
                  "0.21366, 0.23299, 0.33347, 0.7368", \
                  "0.64971, 0.63363, 0.68117, 0.88592", \
                  "2.4222, 2.2974, 2.0271, 1.9804", \
                  "4.3793, 4.1844, 3.7436, 3.239");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.79732, 0.85281, 1.031, 1.4512", \
                  "0.34224, 0.49054, 0.73066, 1.1072", \
                  "0.19338, 0.2378, 0.35964, 0.60473", \
                  "0.18874, 0.22886, 0.33774, 0.54956", \
                  "0.18801, 0.2256, 0.32857, 0.53001");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.09493, 0.12184, 0.22665, 0.50502", \
                  "0.28111, 0.31295, 0.18591, 0.45693", \
                  "0.13084, 0.15858, 0.23044, 0.41751", \
                  "0.12031, 0.1455, 0.20211, 0.31606", \
                  "0.11861, 0.14474, 0.20174, 0.31683");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.9897, 2.0805, 2.4128, 3.223", \
                  "1.6199, 1.7005, 1.9502, 2.6262", \
                  "1.1068, 1.154, 1.2863, 1.7074", \
                  "-0.54646, -0.72846, -1.0042, -0.98047", \
                  "-0.4766, -0.7936, -1.3788, -1.7662");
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
          values ("1.9897, 2.0805, 2.4128, 3.223", \
                  "1.6199, 1.7005, 1.9502, 2.6262", \
                  "1.1068, 1.154, 1.2863, 1.7074", \
                  "-0.54646, -0.72846, -1.0042, -0.98047", \
                  "-0.4766, -0.7936, -1.3788, -1.7662");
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
      capacitance : 0.00420139;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.13237, 0.16557, 0.2796, 0.60015", \
                  "0.3384, 0.38585, 0.51074, 0.83217", \
                  "0.67747, 0.77395, 1.0217, 1.4735", \
                  "1.2196, 1.4168, 1.9103, 2.7699", \
                  "1.5506, 1.83, 2.5228, 3.7086");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.12168, 0.16554, 0.31771, 0.74802", \
                  "0.2275, 0.24376, 0.3371, 0.73541", \
                  "0.68901, 0.66342, 0.69804, 0.89303", \
                  "2.509, 2.3653, 2.0709, 2.0019", \
                  "4.5076, 4.2834, 3.8057, 3.2732");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.79644, 0.85219, 1.0321, 1.4558", \
                  "0.43709, 0.5477, 0.75826, 1.1242", \
                  "0.20477, 0.24758, 0.36628, 0.60899", \
                  "0.19855, 0.23689, 0.34253, 0.55205", \
                  "0.19803, 0.23379, 0.33335, 0.53242");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.0947, 0.12162, 0.22669, 0.50536", \
                  "0.29276, 0.17616, 0.18334, 0.46298", \
                  "0.13129, 0.15691, 0.23344, 0.423", \
                  "0.11871, 0.14232, 0.20114, 0.31548", \
                  "0.11663, 0.14137, 0.2005, 0.31616");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.9779, 2.0738, 2.4102, 3.2217", \
                  "1.5166, 1.6386, 1.9272, 2.6195", \
                  "0.96916, 1.0495, 1.2295, 1.6813", \
                  "-0.55923, -0.74484, -1.0179, -0.99004", \
                  "-0.5107, -0.8286, -1.4021, -1.7792");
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
          values ("1.9779, 2.0738, 2.4102, 3.2217", \
                  "1.5166, 1.6386, 1.9272, 2.6195", \
                  "0.96916, 1.0495, 1.2295, 1.6813", \
                  "-0.55923, -0.74484, -1.0179, -0.99004", \
                  "-0.5107, -0.8286, -1.4021, -1.7792");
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
      capacitance : 0.000903158;
    }
    pin (BL) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000400964;
      max_capacitance : 0.03;
      function : "0";
      three_state : "!WL";
      timing () {
        related_pin : "WL";
        timing_type : three_state_enable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.042626, 0.068764, 0.13119, 0.3059", \
                  "0.066342, 0.13791, 0.27665, 0.499", \
                  "-0.01214, 0.1444, 0.42601, 0.84987", \
                  "-0.49597, -0.14492, 0.43627, 1.2478", \
                  "-1.1262, -0.59969, 0.23992, 1.3648");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.008707, 0.013743, 0.034433, 0.099453", \
                  "0.024993, 0.033639, 0.054663, 0.10133", \
                  "0.06248, 0.075922, 0.1078, 0.16954", \
                  "0.15528, 0.17463, 0.22273, 0.31492", \
                  "0.24439, 0.2692, 0.32621, 0.4372");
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
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("-0.10227, -0.10227, -0.10227, -0.10227", \
                  "-0.61392, -0.61392, -0.61392, -0.61392", \
                  "-2.0465, -2.0465, -2.0465, -2.0465", \
                  "-6.1398, -6.1398, -6.1398, -6.1398", \
                  "-10.233, -10.233, -10.233, -10.233");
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
      capacitance : 0.000400962;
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
      capacitance : 0.000903158;
    }
    pin (BL) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000400962;
      max_capacitance : 0.03;
      function : "0";
      three_state : "1";
    }
    pin (BL_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000400962;
      max_capacitance : 0.03;
      function : "0";
      three_state : "!WL";
      timing () {
        related_pin : "WL";
        timing_type : three_state_enable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.042626, 0.068764, 0.13119, 0.3059", \
                  "0.066342, 0.13791, 0.27665, 0.499", \
                  "-0.01214, 0.1444, 0.42601, 0.84987", \
                  "-0.49597, -0.14492, 0.43627, 1.2478", \
                  "-1.1262, -0.59969, 0.23992, 1.3648");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.008707, 0.013743, 0.034433, 0.099453", \
                  "0.024993, 0.033639, 0.054663, 0.10133", \
                  "0.06248, 0.075922, 0.1078, 0.16954", \
                  "0.15528, 0.17463, 0.22273, 0.31492", \
                  "0.24439, 0.2692, 0.32621, 0.4372");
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
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("-0.10227, -0.10227, -0.10227, -0.10227", \
                  "-0.61392, -0.61392, -0.61392, -0.61392", \
                  "-2.0465, -2.0465, -2.0465, -2.0465", \
                  "-6.1398, -6.1398, -6.1398, -6.1398", \
                  "-10.233, -10.233, -10.233, -10.233");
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
