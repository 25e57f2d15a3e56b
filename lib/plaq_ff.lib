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
      capacitance : 0.000827419;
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
          values ("0.2169, 1.2381, 5.2524", \
                  "0.2721, 1.36, 5.4294", \
                  "-0.33021, 0.83171, 4.7816");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000829792;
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
          values ("0.2169, 1.2296, 5.1969", \
                  "0.2418, 1.3368, 5.4041", \
                  "-0.48197, 0.69401, 4.7816");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00479167;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00294358;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.09238, 0.11433, 0.19066, 0.40744", \
                  "0.24791, 0.2955, 0.41175, 0.63579", \
                  "0.45673, 0.55867, 0.80035, 1.208", \
                  "0.70831, 0.91844, 1.4086, 2.2092", \
                  "0.79512, 1.0916, 1.7782, 2.8877");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.06582, 0.09476, 0.20287, 0.51173", \
                  "0.19706, 0.21127, 0.26606, 0.51784", \
                  "0.78145, 0.733, 0.68955, 0.82145", \
                  "2.7911, 2.661, 2.3812, 2.0989", \
                  "4.9436, 4.7447, 4.3135, 3.7189");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("-0.05294, -0.01488, 0.30622, 0.5207", \
                  "-0.05076, -0.0131, 0.08046, 0.27855", \
                  "-0.04376, -0.00967, 0.07442, 0.22456", \
                  "-0.03263, -0.00135, 0.07587, 0.21682", \
                  "-0.0249, 0.00361, 0.07566, 0.21054");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.14925, 0.26008, 0.35826, 0.18115", \
                  "0.11171, 0.12735, 0.18267, 0.36189", \
                  "0.11397, 0.12436, 0.15332, 0.2146", \
                  "0.10868, 0.11687, 0.1466, 0.20455", \
                  "0.10355, 0.11209, 0.1459, 0.20613");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1737, 1.2713, 1.6195, 2.4598", \
                  "0.8839, 0.97946, 1.228, 1.8794", \
                  "0.48589, 0.5275, 0.66327, 1.1024", \
                  "-1.5868, -1.7713, -1.987, -1.8359", \
                  "-2.2898, -2.6203, -3.1258, -3.316");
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
          values ("0.015729, 0.024609, 0.057315, 0.15442", \
                  "0.010119, 0.015434, 0.039104, 0.12527", \
                  "0.0086154, 0.012232, 0.027889, 0.088003", \
                  "0.0080107, 0.010842, 0.022961, 0.065328", \
                  "0.0078115, 0.010416, 0.021585, 0.059239");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00296338;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.09228, 0.11422, 0.19054, 0.4073", \
                  "0.24787, 0.29543, 0.41166, 0.63567", \
                  "0.45679, 0.55868, 0.80031, 1.2079", \
                  "0.70854, 0.91858, 1.4087, 2.2092", \
                  "0.79547, 1.0919, 1.7784, 2.8878");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.06572, 0.09467, 0.2028, 0.51166", \
                  "0.1967, 0.21102, 0.2659, 0.51776", \
                  "0.78064, 0.73237, 0.68915, 0.82125", \
                  "2.7892, 2.6596, 2.3803, 2.0984", \
                  "4.9407, 4.7424, 4.3121, 3.7181");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("-0.05367, -0.01525, 0.30646, 0.5206", \
                  "-0.05119, -0.01347, 0.08014, 0.27824", \
                  "-0.04428, -0.01017, 0.07406, 0.2243", \
                  "-0.03328, -0.002, 0.07546, 0.21655", \
                  "-0.02551, 0.00301, 0.0752, 0.21024");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.15285, 0.262, 0.35917, 0.18107", \
                  "0.11184, 0.12735, 0.18249, 0.36169", \
                  "0.11374, 0.12434, 0.15339, 0.21458", \
                  "0.10847, 0.11698, 0.14672, 0.2045", \
                  "0.10352, 0.11207, 0.14609, 0.20615");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1704, 1.2694, 1.6187, 2.4593", \
                  "0.85849, 0.96522, 1.2228, 1.8778", \
                  "0.46076, 0.50944, 0.65406, 1.0982", \
                  "-1.5856, -1.7726, -1.989, -1.8377", \
                  "-2.2898, -2.6236, -3.129, -3.3181");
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
          values ("0.01561, 0.02448, 0.057171, 0.15426", \
                  "0.010054, 0.015355, 0.039004, 0.12514", \
                  "0.0085818, 0.012177, 0.027817, 0.087914", \
                  "0.008017, 0.010807, 0.022902, 0.06526", \
                  "0.0078402, 0.010391, 0.021531, 0.059177");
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
      capacitance : 0.000781846;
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
          values ("0.2169, 1.2638, 5.3413", \
                  "0.2418, 1.36, 5.4547", \
                  "-0.48197, 0.83171, 4.7816");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000862185;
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
          values ("0.20484, 1.2039, 5.0802", \
                  "0.18118, 1.3135, 5.3028", \
                  "-0.78548, 0.69401, 4.6283");
        }
      }
    }
    pin (B) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000844176;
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
          values ("0.12042, 0.99032, 4.2471", \
                  "0.21149, 1.2437, 5.1003", \
                  "-0.48197, 0.69401, 4.6283");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000847961;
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
          values ("0.2169, 1.221, 5.1358", \
                  "0.029655, 1.1273, 4.7713", \
                  "-0.78548, 0.41862, 4.3216");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00583856;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00553947;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.10552, 0.12925, 0.21181, 0.44587", \
                  "0.27247, 0.31694, 0.43154, 0.66941", \
                  "0.50271, 0.59609, 0.82859, 1.2396", \
                  "0.79599, 0.98782, 1.4547, 2.2453", \
                  "0.91587, 1.1859, 1.8386, 2.9299");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.07969, 0.11147, 0.22582, 0.55007", \
                  "0.19608, 0.21246, 0.27184, 0.54528", \
                  "0.75167, 0.70986, 0.68201, 0.81668", \
                  "2.7281, 2.6121, 2.3481, 2.0773", \
                  "4.8529, 4.6752, 4.2691, 3.6838");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.61823, 0.66718, 0.79107, 1.0101", \
                  "0.06861, 0.13225, 0.39302, 0.7478", \
                  "0.06335, 0.10335, 0.2058, 0.39776", \
                  "0.07297, 0.10801, 0.19921, 0.37068", \
                  "0.08068, 0.11231, 0.19724, 0.36016");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.66713, 0.07519, 0.13698, 0.32377", \
                  "0.23891, 0.2923, 0.42097, 0.33955", \
                  "0.14749, 0.16247, 0.20539, 0.32166", \
                  "0.12797, 0.14395, 0.18338, 0.26965", \
                  "0.12101, 0.13734, 0.18101, 0.26943");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.2069, 1.3051, 1.6508, 2.4836", \
                  "0.95158, 1.0247, 1.2574, 1.9018", \
                  "0.54018, 0.56855, 0.69213, 1.1237", \
                  "-1.6594, -1.8079, -1.9888, -1.8227", \
                  "-2.415, -2.6917, -3.1447, -3.308");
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
          values ("0.019894, 0.028965, 0.062182, 0.16055", \
                  "0.012649, 0.018371, 0.043353, 0.13162", \
                  "0.010415, 0.014241, 0.030434, 0.092494", \
                  "0.0094712, 0.012484, 0.024848, 0.067888", \
                  "0.0091704, 0.01196, 0.023317, 0.061387");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00418659;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.10615, 0.12842, 0.20996, 0.44396", \
                  "0.28278, 0.32351, 0.43011, 0.66773", \
                  "0.53865, 0.62333, 0.84085, 1.238", \
                  "0.88977, 1.0606, 1.4956, 2.2567", \
                  "1.0587, 1.297, 1.9029, 2.9551");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.08788, 0.11721, 0.22541, 0.54968", \
                  "0.21861, 0.2326, 0.28623, 0.54509", \
                  "0.77191, 0.73063, 0.70892, 0.81751", \
                  "2.7466, 2.6303, 2.3687, 2.113", \
                  "4.8673, 4.6911, 4.2883, 3.7146");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.617, 0.66584, 0.79011, 1.0099", \
                  "0.07544, 0.13792, 0.397, 0.74811", \
                  "0.0659, 0.10499, 0.20646, 0.39782", \
                  "0.07364, 0.10824, 0.1992, 0.37052", \
                  "0.08153, 0.11251, 0.19708, 0.35997");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.65784, 0.07477, 0.13654, 0.32346", \
                  "0.2366, 0.28953, 0.417, 0.33732", \
                  "0.1407, 0.15789, 0.20261, 0.31966", \
                  "0.12469, 0.14075, 0.18151, 0.26823", \
                  "0.11807, 0.13454, 0.17924, 0.26821");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1959, 1.2986, 1.6481, 2.4822", \
                  "0.85715, 0.96785, 1.2356, 1.8949", \
                  "0.43648, 0.49163, 0.65103, 1.1044", \
                  "-1.6612, -1.8165, -1.9986, -1.8307", \
                  "-2.4255, -2.7094, -3.1596, -3.3181");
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
          values ("0.020783, 0.029863, 0.062893, 0.16034", \
                  "0.013073, 0.018895, 0.043655, 0.13073", \
                  "0.010592, 0.014613, 0.03091, 0.092158", \
                  "0.0094733, 0.012761, 0.02532, 0.068225", \
                  "0.0091584, 0.012247, 0.02382, 0.061859");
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
          values ("-7.1219, -3.6667, 4.186", \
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
          values ("0.20484, 1.2381, 5.2413", \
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
          values ("0.22896, 1.3236, 5.5801", \
                  "0.30241, 1.4531, 5.6571", \
                  "-0.33021, 0.9694, -15.917");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00564236;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00420839;
      max_capacitance : 0.03;
      function : "IQ";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.11177, 0.13594, 0.21936, 0.4546", \
                  "0.28751, 0.32912, 0.43974, 0.67734", \
                  "0.54311, 0.62819, 0.84841, 1.2508", \
                  "0.89382, 1.0649, 1.5015, 2.2699", \
                  "1.0622, 1.3012, 1.9085, 2.9663");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.09192, 0.12349, 0.23829, 0.56321", \
                  "0.21512, 0.22932, 0.28606, 0.55867", \
                  "0.76384, 0.72272, 0.70041, 0.83108", \
                  "2.735, 2.6199, 2.3571, 2.0941", \
                  "4.8518, 4.6775, 4.2758, 3.6937");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.62571, 0.6727, 0.79364, 1.0121", \
                  "0.09205, 0.14688, 0.37949, 0.74488", \
                  "0.08018, 0.11716, 0.21455, 0.40258", \
                  "0.08665, 0.1199, 0.20802, 0.37614", \
                  "0.0945, 0.12397, 0.2063, 0.36594");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.06545, 0.08511, 0.14283, 0.32954", \
                  "0.17418, 0.24604, 0.39677, 0.34091", \
                  "0.11561, 0.13722, 0.19137, 0.31085", \
                  "0.1061, 0.12521, 0.17282, 0.26296", \
                  "0.10045, 0.1215, 0.17103, 0.26272");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.2036, 1.3033, 1.6505, 2.4837", \
                  "0.92289, 1.0066, 1.25, 1.8995", \
                  "0.50621, 0.54348, 0.67865, 1.1172", \
                  "-1.6628, -1.812, -1.9922, -1.8252", \
                  "-2.4223, -2.6993, -3.1498, -3.3112");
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
          values ("0.021935, 0.031143, 0.064605, 0.16329", \
                  "0.013708, 0.019675, 0.045187, 0.13397", \
                  "0.011034, 0.015101, 0.031613, 0.094193", \
                  "0.0098312, 0.013141, 0.025779, 0.069049", \
                  "0.0095047, 0.012611, 0.024239, 0.062485");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00406499;
      max_capacitance : 0.03;
      function : "IQN";
      three_state : "!PC";
      timing () {
        related_pin : "PC";
        timing_type : three_state_enable;
        cell_rise (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.10595, 0.1301, 0.2136, 0.44911", \
                  "0.27879, 0.3214, 0.43375, 0.67171", \
                  "0.52858, 0.61558, 0.83869, 1.2437", \
                  "0.8681, 1.0436, 1.4857, 2.2588", \
                  "1.0289, 1.2734, 1.8881, 2.9523");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.09256, 0.12305, 0.23761, 0.56274", \
                  "0.22805, 0.23934, 0.29088, 0.5591", \
                  "0.79686, 0.74938, 0.71618, 0.83878", \
                  "2.8031, 2.6732, 2.3922, 2.1136", \
                  "4.9503, 4.7535, 4.3238, 3.723");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.62563, 0.6727, 0.79422, 1.0149", \
                  "0.10756, 0.16441, 0.41179, 0.75283", \
                  "0.08955, 0.12427, 0.2192, 0.40548", \
                  "0.09592, 0.12645, 0.21201, 0.37824", \
                  "0.10287, 0.13026, 0.21024, 0.368");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.06547, 0.08515, 0.14312, 0.33037", \
                  "0.20346, 0.26783, 0.3988, 0.33727", \
                  "0.11412, 0.13584, 0.192, 0.31213", \
                  "0.10205, 0.1231, 0.1709, 0.26228", \
                  "0.09636, 0.119, 0.16902, 0.26155");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1933, 1.2974, 1.6481, 2.4826", \
                  "0.83517, 0.95455, 1.2305, 1.8935", \
                  "0.41698, 0.47662, 0.64262, 1.1003", \
                  "-1.6608, -1.8179, -2.0005, -1.832", \
                  "-2.4261, -2.7124, -3.1627, -3.3198");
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
          values ("0.02057, 0.029741, 0.063184, 0.16192", \
                  "0.013077, 0.018838, 0.043884, 0.13248", \
                  "0.010783, 0.014719, 0.030913, 0.093003", \
                  "0.00973, 0.012959, 0.025377, 0.06831", \
                  "0.0094391, 0.012479, 0.023924, 0.061884");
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
