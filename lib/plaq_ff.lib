/* PLAQ slices at ff (1.95 V, -40 C), written by plaq.views.liberty from build/charz/ff.json. */
/* Rise delays run from 50% to 50% and fall delays from 20% to 20% of the supply. A Z to 0 output starts at the */
/* residual of the old high rail with the datum at its setup limit, so it never crosses 50%. Slews are 20-80% */
/* rising and 30-10% falling. Setup is the larger of the measured limit and zero. A disable arc's transition */
/* is the falling PC's, which the released rail follows until it floats, and it holds the measured edge alone: */
/* 1 to Z for a slice's old high rail, 0 to Z for a ROM bit's bitline. A setup with no fall_constraint */
/* has no side state in which a late-falling old rail changes the datum. The rise_power of an output is the */
/* net energy that PC gives from the wait in which that output rises from the opposite datum until PC is */
/* back at 0 V, in pJ, its load included. No fall_power is given, so a toggle counts once. */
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
      capacitance : 0.000827421;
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
          values ("0.21364, 1.2464, 5.3072", \
                  "1.3333, 1.3581, 5.5051", \
                  "6.6667, 6.6667, 6.6667");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000829796;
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
          values ("0.20384, 1.223, 5.209", \
                  "1.3333, 1.3333, 5.4069", \
                  "6.6667, 6.6667, 6.6667");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00479497;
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
                  "0.45672, 0.55867, 0.80034, 1.208", \
                  "0.7083, 0.91845, 1.4086, 2.2092", \
                  "0.79511, 1.0916, 1.7782, 2.8877");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.06582, 0.09476, 0.20287, 0.51173", \
                  "0.19706, 0.21127, 0.26606, 0.51784", \
                  "0.78146, 0.73301, 0.68956, 0.82145", \
                  "2.7912, 2.661, 2.3813, 2.0989", \
                  "4.9436, 4.7446, 4.3135, 3.7189");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("-0.0533, -0.01515, 0.30603, 0.52061", \
                  "-0.05099, -0.01318, 0.08019, 0.27821", \
                  "-0.04449, -0.00911, 0.07424, 0.22445", \
                  "-0.03321, -0.00163, 0.07576, 0.21659", \
                  "-0.02523, 0.00292, 0.07555, 0.21021");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.14492, 0.2604, 0.35864, 0.18114", \
                  "0.11264, 0.12826, 0.18191, 0.36153", \
                  "0.11503, 0.12534, 0.15224, 0.2145", \
                  "0.10972, 0.11812, 0.14603, 0.20542", \
                  "0.1029, 0.11303, 0.14519, 0.20754");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1737, 1.2713, 1.6195, 2.4598", \
                  "0.88396, 0.97946, 1.228, 1.8794", \
                  "0.48587, 0.52746, 0.66322, 1.1024", \
                  "-1.5868, -1.7713, -1.987, -1.836", \
                  "-2.2899, -2.6205, -3.1259, -3.316");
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
          values ("0.013371, 0.021354, 0.051248, 0.14354", \
                  "0.0076779, 0.012094, 0.032646, 0.10984", \
                  "0.0060456, 0.0087127, 0.021156, 0.072339", \
                  "0.0053099, 0.0071275, 0.015831, 0.048922", \
                  "0.0050494, 0.0066068, 0.014252, 0.042369");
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
                  "0.45679, 0.55867, 0.8003, 1.2079", \
                  "0.70854, 0.9186, 1.4087, 2.2092", \
                  "0.79548, 1.0919, 1.7784, 2.8878");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.06572, 0.09467, 0.20279, 0.51166", \
                  "0.1967, 0.21102, 0.2659, 0.51776", \
                  "0.78064, 0.73238, 0.68916, 0.82125", \
                  "2.7892, 2.6595, 2.3803, 2.0984", \
                  "4.9407, 4.7424, 4.3121, 3.7181");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("-0.05403, -0.01553, 0.30627, 0.5205", \
                  "-0.05141, -0.01355, 0.07987, 0.2779", \
                  "-0.04502, -0.00963, 0.07388, 0.22418", \
                  "-0.03388, -0.00219, 0.07534, 0.21631", \
                  "-0.02587, 0.00231, 0.07507, 0.20992");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.14786, 0.26237, 0.35945, 0.18106", \
                  "0.1127, 0.12842, 0.18188, 0.36132", \
                  "0.11476, 0.12517, 0.1521, 0.21449", \
                  "0.10967, 0.11814, 0.14591, 0.20541", \
                  "0.10298, 0.11292, 0.14524, 0.20753");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1704, 1.2694, 1.6187, 2.4593", \
                  "0.85852, 0.96524, 1.2228, 1.8778", \
                  "0.46075, 0.50941, 0.654, 1.0982", \
                  "-1.5856, -1.7727, -1.9891, -1.8377", \
                  "-2.2899, -2.6237, -3.1291, -3.3181");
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
          values ("0.01327, 0.021243, 0.051121, 0.14339", \
                  "0.0076305, 0.012033, 0.032563, 0.10973", \
                  "0.0060307, 0.0086756, 0.021101, 0.072268", \
                  "0.005336, 0.0071121, 0.015791, 0.048872", \
                  "0.0050984, 0.0066018, 0.014217, 0.042325");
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
          values ("0.21364, 1.2652, 5.4034", \
                  "1.3333, 1.3828, 5.5024", \
                  "6.6667, 6.6667, 6.6667");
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
          values ("0.19404, 1.1996, 5.1113", \
                  "1.3333, 1.3333, 5.3092", \
                  "6.6667, 6.6667, 6.6667");
        }
      }
    }
    pin (B) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000844178;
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
          values ("0.12546, 1.0046, 4.2111", \
                  "1.3333, 1.3333, 5.149", \
                  "6.6667, 6.6667, 6.6667");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000847962;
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
          values ("0.20384, 1.223, 5.209", \
                  "1.3333, 1.3333, 4.7969", \
                  "6.6667, 6.6667, 6.6667");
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
          values ("0.10523, 0.12905, 0.21166, 0.44568", \
                  "0.27201, 0.31667, 0.43142, 0.66926", \
                  "0.50215, 0.59579, 0.82848, 1.2395", \
                  "0.79559, 0.98771, 1.4547, 2.2453", \
                  "0.91579, 1.1861, 1.8388, 2.9299");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.0797, 0.11129, 0.22567, 0.54996", \
                  "0.19885, 0.21446, 0.27271, 0.54535", \
                  "0.75864, 0.71528, 0.6849, 0.81806", \
                  "2.7411, 2.6223, 2.3544, 2.0807", \
                  "4.8702, 4.6887, 4.2776, 3.6889");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.61823, 0.66718, 0.79107, 1.0101", \
                  "0.06861, 0.13225, 0.39302, 0.7478", \
                  "0.06335, 0.10335, 0.2058, 0.39776", \
                  "0.07296, 0.10801, 0.19921, 0.37068", \
                  "0.08067, 0.11231, 0.19724, 0.36016");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.66713, 0.07519, 0.13698, 0.32377", \
                  "0.23891, 0.2923, 0.42097, 0.33955", \
                  "0.14749, 0.16247, 0.20539, 0.32166", \
                  "0.12796, 0.14395, 0.18338, 0.26965", \
                  "0.12101, 0.13735, 0.18101, 0.26944");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.2069, 1.3051, 1.6508, 2.4836", \
                  "0.95159, 1.0247, 1.2574, 1.9018", \
                  "0.5402, 0.56857, 0.69213, 1.1237", \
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
          values ("0.016769, 0.024981, 0.055469, 0.14914", \
                  "0.0094593, 0.014312, 0.036192, 0.11548", \
                  "0.0070984, 0.010011, 0.023016, 0.076139", \
                  "0.0060306, 0.0080575, 0.017032, 0.050803", \
                  "0.0056802, 0.0074433, 0.015296, 0.043842");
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
          values ("0.10615, 0.12842, 0.20536, 0.42298", \
                  "0.28278, 0.32351, 0.43011, 0.65118", \
                  "0.53865, 0.62333, 0.84085, 1.2312", \
                  "0.88977, 1.0606, 1.4956, 2.2567", \
                  "1.0587, 1.297, 1.9029, 2.9551");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.08788, 0.11721, 0.22581, 0.53513", \
                  "0.21861, 0.2326, 0.28623, 0.54081", \
                  "0.77191, 0.73063, 0.70892, 0.83971", \
                  "2.7466, 2.6303, 2.3687, 2.113", \
                  "4.8673, 4.6911, 4.2883, 3.7146");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.617, 0.66593, 0.79094, 1.0138", \
                  "0.10949, 0.17371, 0.4309, 0.75636", \
                  "0.08736, 0.1226, 0.21816, 0.40492", \
                  "0.09327, 0.12426, 0.21011, 0.37676", \
                  "0.10012, 0.12797, 0.20816, 0.36633");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.66528, 0.07477, 0.13653, 0.32341", \
                  "0.24187, 0.29439, 0.42038, 0.33793", \
                  "0.14486, 0.16058, 0.20391, 0.32043", \
                  "0.12604, 0.14229, 0.18242, 0.26881", \
                  "0.11929, 0.13588, 0.18008, 0.26883");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.195, 1.2978, 1.6475, 2.4819", \
                  "0.85657, 0.96732, 1.2352, 1.8947", \
                  "0.43646, 0.49165, 0.65104, 1.1044", \
                  "-1.6612, -1.8165, -1.9986, -1.8307", \
                  "-2.4255, -2.7093, -3.1596, -3.3181");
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
          values ("0.017844, 0.026034, 0.056309, 0.14905", \
                  "0.010047, 0.014973, 0.036617, 0.1147", \
                  "0.0074203, 0.010499, 0.023592, 0.075915", \
                  "0.0061511, 0.0084311, 0.017591, 0.051232", \
                  "0.0057657, 0.0078137, 0.015878, 0.044396");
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
      capacitance : 0.000979114;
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
          values ("0.066667, 0.98073, 4.2021", \
                  "1.3333, 1.3333, 3.5094", \
                  "6.6667, 6.6667, 6.6667");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000981188;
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
          values ("0.066667, 0.76979, 3.5368", \
                  "1.3333, 1.3333, 1.3333", \
                  "6.6667, 6.6667, 6.6667");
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
          values ("0.21364, 1.2839, 5.5", \
                  "1.3333, 1.3581, 5.5", \
                  "6.6667, 6.6667, 6.6667");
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
          values ("0.23324, 1.3316, 5.6111", \
                  "1.3333, 1.4323, 5.7101", \
                  "6.6667, 6.6667, 6.6667");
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
                  "0.5431, 0.62819, 0.84841, 1.2508", \
                  "0.89382, 1.0649, 1.5015, 2.2699", \
                  "1.0622, 1.3012, 1.9085, 2.9663");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.1004, 0.12478, 0.23535, 0.56159", \
                  "0.28488, 0.27718, 0.30722, 0.56053", \
                  "0.94855, 0.85219, 0.76779, 0.85994", \
                  "3.158, 2.8993, 2.5119, 2.1719", \
                  "5.5216, 5.0968, 4.4968, 3.8133");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.62632, 0.67334, 0.79468, 1.0147", \
                  "0.10328, 0.15974, 0.40414, 0.75152", \
                  "0.08763, 0.12291, 0.21848, 0.40522", \
                  "0.09464, 0.12563, 0.21167, 0.37823", \
                  "0.10179, 0.12949, 0.20992, 0.368");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.66044, 0.0852, 0.14307, 0.32782", \
                  "0.1272, 0.16006, 0.36244, 0.39751", \
                  "0.11969, 0.13543, 0.18828, 0.30317", \
                  "0.1134, 0.1301, 0.177, 0.26462", \
                  "0.10778, 0.12665, 0.17607, 0.26615");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.2035, 1.3033, 1.6505, 2.4836", \
                  "0.92293, 1.0066, 1.25, 1.8995", \
                  "0.50631, 0.54355, 0.67867, 1.1172", \
                  "-1.6627, -1.8119, -1.9922, -1.8252", \
                  "-2.4225, -2.6992, -3.1498, -3.3112");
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
          values ("0.018805, 0.027123, 0.057833, 0.15182", \
                  "0.010493, 0.015564, 0.03796, 0.11777", \
                  "0.007672, 0.010797, 0.024105, 0.07776", \
                  "0.0063153, 0.0086188, 0.017858, 0.051866", \
                  "0.0059169, 0.0079835, 0.016105, 0.044831");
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
          values ("0.11116, 0.13527, 0.21858, 0.45366", \
                  "0.28722, 0.32876, 0.43923, 0.67663", \
                  "0.54323, 0.62816, 0.84815, 1.2503", \
                  "0.89474, 1.0655, 1.5017, 2.2698", \
                  "1.0637, 1.3023, 1.9089, 2.9663");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.10118, 0.1249, 0.23499, 0.56131", \
                  "0.28924, 0.27974, 0.30838, 0.56057", \
                  "0.95859, 0.85849, 0.77072, 0.86137", \
                  "3.1799, 2.9115, 2.5181, 2.1752", \
                  "5.5564, 5.114, 4.5051, 3.8179");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.62563, 0.6727, 0.79422, 1.0149", \
                  "0.10755, 0.16441, 0.41178, 0.75283", \
                  "0.08954, 0.12427, 0.21921, 0.40548", \
                  "0.09591, 0.12645, 0.21201, 0.37824", \
                  "0.10287, 0.13026, 0.21024, 0.368");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.66039, 0.08496, 0.14284, 0.32768", \
                  "0.12752, 0.16048, 0.36331, 0.39547", \
                  "0.11967, 0.13546, 0.18813, 0.30287", \
                  "0.1137, 0.13033, 0.17705, 0.26455", \
                  "0.10771, 0.12677, 0.17621, 0.26607");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.1933, 1.2974, 1.6481, 2.4826", \
                  "0.83522, 0.95458, 1.2305, 1.8935", \
                  "0.41709, 0.47671, 0.64264, 1.1003", \
                  "-1.6606, -1.8178, -2.0004, -1.832", \
                  "-2.426, -2.7124, -3.1627, -3.3198");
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
          values ("0.018448, 0.026735, 0.057385, 0.15129", \
                  "0.010299, 0.015349, 0.037672, 0.11737", \
                  "0.0075151, 0.010635, 0.023923, 0.077509", \
                  "0.0061691, 0.0084722, 0.017708, 0.051695", \
                  "0.0057736, 0.0078402, 0.01596, 0.044677");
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
                  "0.002008, 0.062399, 0.18041, 0.37104", \
                  "-0.18278, -0.052461, 0.18255, 0.54137", \
                  "-0.92225, -0.62996, -0.14998, 0.52502", \
                  "-1.7812, -1.3426, -0.65022, 0.27927");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.007372, 0.011192, 0.023018, 0.066638", \
                  "0.023041, 0.030264, 0.046818, 0.080815", \
                  "0.058351, 0.069627, 0.097717, 0.14667", \
                  "0.15076, 0.16875, 0.20947, 0.28583", \
                  "0.23658, 0.26127, 0.31144, 0.40455");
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
      capacitance : 0.000363271;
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
                  "0.002008, 0.062399, 0.18041, 0.37104", \
                  "-0.18278, -0.052461, 0.18255, 0.54137", \
                  "-0.92225, -0.62996, -0.14998, 0.52502", \
                  "-1.7812, -1.3426, -0.65022, 0.27927");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.007372, 0.011192, 0.023018, 0.066638", \
                  "0.023041, 0.030264, 0.046818, 0.080815", \
                  "0.058351, 0.069627, 0.097717, 0.14667", \
                  "0.15076, 0.16875, 0.20947, 0.28583", \
                  "0.23658, 0.26127, 0.31144, 0.40455");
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
