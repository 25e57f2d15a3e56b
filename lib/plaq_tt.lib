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
      capacitance : 0.000811247;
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
          values ("0.25308, 1.4688, 6.1911", \
                  "0.42363, 1.6859, 6.3658", \
                  "-0.026693, 1.3825, 5.8548");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000813742;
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
          values ("0.24705, 1.4517, 6.1244", \
                  "0.39333, 1.6626, 6.3405", \
                  "-0.17845, 1.2448, 5.8548");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.00473827;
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
                  "0.597, 0.7091, 0.9751, 1.4245", \
                  "1.0385, 1.2749, 1.8207, 2.706", \
                  "1.2831, 1.6232, 2.3959, 3.629");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.08473, 0.12525, 0.26687, 0.67061", \
                  "0.18988, 0.21186, 0.29883, 0.66652", \
                  "0.66739, 0.63037, 0.66332, 0.86048", \
                  "2.4972, 2.3531, 2.0572, 1.9775", \
                  "4.5007, 4.2744, 3.7968, 3.2585");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.46821, 0.50926, 0.5923, 0.75467", \
                  "0.04693, 0.09825, 0.24272, 0.57648", \
                  "0.04332, 0.08693, 0.19105, 0.37772", \
                  "0.04586, 0.08683, 0.18459, 0.35817", \
                  "0.04651, 0.0855, 0.17871, 0.34521");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.52382, 0.07464, 0.11926, 0.22515", \
                  "0.14533, 0.18198, 0.29697, 0.40631", \
                  "0.12413, 0.13898, 0.17157, 0.24537", \
                  "0.11831, 0.13257, 0.16552, 0.22979", \
                  "0.11672, 0.13261, 0.16855, 0.23578");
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
                  "1.1112, 1.1595, 1.2839, 1.6986", \
                  "-0.45101, -0.67073, -0.98891, -0.98696", \
                  "-0.3112, -0.6876, -1.3388, -1.7639");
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
          values ("0.014485, 0.022167, 0.050214, 0.13273", \
                  "0.0095945, 0.014828, 0.037404, 0.11271", \
                  "0.0078181, 0.011353, 0.026518, 0.084415", \
                  "0.0069637, 0.0097621, 0.021221, 0.061754", \
                  "0.0066566, 0.0092629, 0.019735, 0.055281");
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
                  "0.59715, 0.70915, 0.97505, 1.4244", \
                  "1.0391, 1.2753, 1.8209, 2.7061", \
                  "1.2839, 1.6238, 2.3962, 3.6291");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.08461, 0.12515, 0.26677, 0.67052", \
                  "0.1895, 0.21161, 0.29867, 0.66642", \
                  "0.66633, 0.62958, 0.6629, 0.86028", \
                  "2.4944, 2.3512, 2.056, 1.9769", \
                  "4.4965, 4.2714, 3.795, 3.2575");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.46852, 0.50908, 0.59204, 0.75437", \
                  "0.0462, 0.09754, 0.24201, 0.57601", \
                  "0.04258, 0.08629, 0.19057, 0.37735", \
                  "0.04502, 0.08612, 0.18407, 0.35781", \
                  "0.04567, 0.08474, 0.17809, 0.34483");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.52521, 0.07461, 0.11923, 0.225", \
                  "0.14514, 0.18131, 0.29657, 0.40636", \
                  "0.1242, 0.13898, 0.1716, 0.24531", \
                  "0.11811, 0.13266, 0.16558, 0.22981", \
                  "0.11655, 0.13274, 0.16861, 0.23584");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.9632, 2.0497, 2.381, 3.1985", \
                  "1.5838, 1.675, 1.9277, 2.6053", \
                  "1.0782, 1.1359, 1.272, 1.6932", \
                  "-0.45456, -0.67455, -0.99172, -0.9889", \
                  "-0.3199, -0.6955, -1.3436, -1.7664");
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
          values ("0.014379, 0.022053, 0.050088, 0.13259", \
                  "0.0095354, 0.014757, 0.037312, 0.1126", \
                  "0.0077861, 0.011305, 0.026454, 0.084334", \
                  "0.0069566, 0.0097296, 0.021171, 0.061696", \
                  "0.006659, 0.009236, 0.01969, 0.055229");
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
          values ("0.25308, 1.4945, 6.2799", \
                  "0.39333, 1.7091, 6.4164", \
                  "-0.17845, 1.3825, 5.8548");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      capacitance : 0.000836945;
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
          values ("0.22896, 1.4176, 5.9911", \
                  "0.30241, 1.6393, 6.2393", \
                  "-0.48197, 1.2448, 5.7015");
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
          values ("0.16866, 1.1783, 4.9914", \
                  "0.30241, 1.5229, 5.9102", \
                  "-0.17845, 1.1071, 5.5482");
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
          values ("0.25308, 1.4688, 6.1466", \
                  "0.21149, 1.4764, 5.7837", \
                  "-0.78548, 0.83171, 5.0882");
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
          values ("0.13233, 0.16474, 0.27702, 0.59502", \
                  "0.33357, 0.38246, 0.50891, 0.82862", \
                  "0.65207, 0.75494, 1.0121, 1.4696", \
                  "1.1445, 1.359, 1.878, 2.7562", \
                  "1.431, 1.738, 2.4707, 3.6852");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.10855, 0.1521, 0.30282, 0.73177", \
                  "0.19352, 0.21587, 0.31633, 0.71981", \
                  "0.63531, 0.61299, 0.65953, 0.86856", \
                  "2.422, 2.2944, 2.0178, 1.958", \
                  "4.3904, 4.1895, 3.741, 3.222");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.78938, 0.84694, 1.0263, 1.4458", \
                  "0.38627, 0.51489, 0.74306, 1.1159", \
                  "0.16802, 0.21832, 0.34857, 0.59922", \
                  "0.16337, 0.20842, 0.32433, 0.54156", \
                  "0.16194, 0.20451, 0.31425, 0.52129");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.08307, 0.1093, 0.21307, 0.49185", \
                  "0.35617, 0.37738, 0.17974, 0.45521", \
                  "0.16921, 0.18958, 0.25192, 0.44073", \
                  "0.14647, 0.1655, 0.21509, 0.32418", \
                  "0.14266, 0.16373, 0.21788, 0.32477");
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
                  "-0.53017, -0.71545, -0.9966, -0.97592", \
                  "-0.4448, -0.7693, -1.366, -1.76");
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
          values ("0.018232, 0.026092, 0.054635, 0.13836", \
                  "0.012202, 0.017866, 0.041654, 0.11839", \
                  "0.0096104, 0.013356, 0.029157, 0.089299", \
                  "0.0084232, 0.011354, 0.023075, 0.064449", \
                  "0.0080365, 0.010754, 0.02141, 0.057463");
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
          values ("0.13168, 0.16201, 0.27422, 0.59206", \
                  "0.34237, 0.38702, 0.50674, 0.82606", \
                  "0.68956, 0.78275, 1.0218, 1.4674", \
                  "1.2475, 1.4386, 1.9213, 2.7616", \
                  "1.5908, 1.8619, 2.5407, 3.7077");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.11391, 0.15132, 0.30214, 0.73109", \
                  "0.21643, 0.23517, 0.31647, 0.71911", \
                  "0.65898, 0.64167, 0.68961, 0.86927", \
                  "2.4366, 2.3111, 2.0434, 2.0025", \
                  "4.3991, 4.2019, 3.7618, 3.2673");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.78739, 0.84498, 1.0246, 1.4446", \
                  "0.38527, 0.51421, 0.74232, 1.1147", \
                  "0.16754, 0.21753, 0.3476, 0.59808", \
                  "0.16148, 0.20678, 0.32305, 0.54049", \
                  "0.16026, 0.20295, 0.31303, 0.52031");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.0826, 0.10878, 0.21262, 0.49144", \
                  "0.34951, 0.36981, 0.17898, 0.45454", \
                  "0.16366, 0.18512, 0.2482, 0.43688", \
                  "0.14196, 0.16236, 0.21337, 0.32294", \
                  "0.13961, 0.16074, 0.21638, 0.32349");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.9846, 2.0773, 2.4109, 3.2217", \
                  "1.5797, 1.6773, 1.9425, 2.624", \
                  "1.0476, 1.1103, 1.2637, 1.6977", \
                  "-0.55003, -0.73436, -1.01, -0.98502", \
                  "-0.4889, -0.8071, -1.3883, -1.772");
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
          values ("0.019198, 0.027049, 0.05537, 0.13818", \
                  "0.012784, 0.018491, 0.041981, 0.11779", \
                  "0.010025, 0.013892, 0.029713, 0.088736", \
                  "0.0087576, 0.01183, 0.023659, 0.06478", \
                  "0.0084013, 0.011259, 0.022033, 0.05799");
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
      capacitance : 0.000956966;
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
      capacitance : 0.000959041;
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
          values ("0.14178, 0.17494, 0.28876, 0.60881", \
                  "0.35008, 0.39624, 0.51923, 0.84116", \
                  "0.69701, 0.79094, 1.0348, 1.4831", \
                  "1.2552, 1.4466, 1.9318, 2.785", \
                  "1.5988, 1.87, 2.5508, 3.7276");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.12309, 0.16716, 0.31881, 0.74883", \
                  "0.21313, 0.23254, 0.33316, 0.73659", \
                  "0.64864, 0.6327, 0.68051, 0.88553", \
                  "2.4202, 2.2957, 2.0259, 1.9796", \
                  "4.3764, 4.1822, 3.7421, 3.238");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.797, 0.85252, 1.0307, 1.4511", \
                  "0.34698, 0.49493, 0.73249, 1.108", \
                  "0.19279, 0.23729, 0.35935, 0.60454", \
                  "0.18822, 0.22829, 0.33737, 0.54932", \
                  "0.18762, 0.22512, 0.3282, 0.52974");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.09479, 0.12166, 0.22648, 0.50485", \
                  "0.28434, 0.31418, 0.1858, 0.45726", \
                  "0.13135, 0.1593, 0.23059, 0.41784", \
                  "0.12044, 0.14568, 0.20201, 0.31621", \
                  "0.11862, 0.14477, 0.20216, 0.31678");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : three_state_disable;
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("1.9923, 2.082, 2.4133, 3.2232", \
                  "1.6393, 1.7134, 1.9559, 2.6281", \
                  "1.1366, 1.1763, 1.2986, 1.7134", \
                  "-0.53955, -0.7231, -1.0012, -0.97869", \
                  "-0.4631, -0.7837, -1.3736, -1.7638");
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
          values ("0.02028, 0.02825, 0.056994, 0.141", \
                  "0.01348, 0.019374, 0.043613, 0.12074", \
                  "0.010466, 0.014389, 0.0305, 0.091202", \
                  "0.0091013, 0.012198, 0.024118, 0.06573", \
                  "0.0087284, 0.011603, 0.022436, 0.05866");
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
          values ("0.133, 0.16622, 0.28025, 0.60078", \
                  "0.3391, 0.38652, 0.51137, 0.83286", \
                  "0.67843, 0.77483, 1.0225, 1.4742", \
                  "1.2209, 1.418, 1.9113, 2.7708", \
                  "1.5522, 1.8314, 2.5239, 3.7095");
        }
        rise_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.12148, 0.16538, 0.31752, 0.74781", \
                  "0.22633, 0.24283, 0.33656, 0.73524", \
                  "0.68646, 0.66129, 0.69667, 0.89229", \
                  "2.5038, 2.3613, 2.0681, 2.0003", \
                  "4.5004, 4.2779, 3.8022, 3.271");
        }
        cell_fall (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.79605, 0.85181, 1.0317, 1.4551", \
                  "0.43487, 0.54653, 0.75757, 1.1235", \
                  "0.20319, 0.24622, 0.36534, 0.60835", \
                  "0.1973, 0.23574, 0.34174, 0.55154", \
                  "0.19685, 0.23269, 0.33257, 0.53189");
        }
        fall_transition (plaq_delay) {
          index_1 ("0.1, 0.6, 2, 6, 10");
          index_2 ("0.001, 0.003, 0.01, 0.03");
          values ("0.09458, 0.12146, 0.22654, 0.50519", \
                  "0.29631, 0.18569, 0.18344, 0.46286", \
                  "0.13199, 0.158, 0.23359, 0.42303", \
                  "0.11899, 0.14293, 0.20121, 0.31571", \
                  "0.11684, 0.14184, 0.20035, 0.31618");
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
                  "1.0206, 1.0894, 1.252, 1.6922", \
                  "-0.55432, -0.73868, -1.0128, -0.98659", \
                  "-0.4979, -0.8154, -1.3934, -1.7744");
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
          values ("0.019038, 0.026991, 0.055733, 0.13981", \
                  "0.012703, 0.018411, 0.042319, 0.11944", \
                  "0.010089, 0.013894, 0.029708, 0.089956", \
                  "0.0088888, 0.011909, 0.023636, 0.064931", \
                  "0.0085588, 0.01137, 0.022043, 0.058009");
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
