/* written by the hoist-charge characterisation (ecrl/liberty.py) */
library (ecrl__ss_100C_1v60) {
  /* PC and every input edge in characterisation are straight ramps, each one PC quarter
     long; a PC transition of 0.3 times the quarter is that ramp's slew */
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : 100;
  nom_voltage : 1.6;
  operating_conditions (ss_100C_1v60) {
    process : 1.0; temperature : 100; voltage : 1.6;
  }
  default_operating_conditions : ss_100C_1v60;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 75;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 75;
  slew_lower_threshold_pct_rise : 60;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 60;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1.0;
  default_input_pin_cap : 0.001;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0.001;
  default_fanout_load : 1;
  default_leakage_power_density : 0;
  lu_table_template (constraint) {
    variable_1 : related_pin_transition;
    index_1 ("0.15, 0.948, 6");
  }
  lu_table_template (delay_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.15, 0.948, 6");
    index_2 ("0.0005, 0.002, 0.005");
  }
  power_lut_template (energy_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.15, 0.948, 6");
    index_2 ("0.0005, 0.002, 0.005");
  }
  lu_table_template (delay_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.15, 0.948, 6");
    index_2 ("0.001, 0.004, 0.01");
  }
  power_lut_template (energy_2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.15, 0.948, 6");
    index_2 ("0.001, 0.004, 0.01");
  }
  cell (ecrl_buf_1) {
    area : 7.992;
    cell_leakage_power : 0.137794;
    leakage_power () {
      when : "A&!A_N&PC";
      value : 0.200273;
    }
    leakage_power () {
      when : "!A&A_N&PC";
      value : 0.200273;
    }
    leakage_power () {
      when : "!A&!A_N&!PC";
      value : 0.0128364;
    }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    statetable ("PC A A_N", "IQ IQN") {
      table : "L - - : - - : N N, \
               H L H : - - : L H, \
               H H L : - - : H L, \
               H L L : - - : N N";
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 0.0043982;
      max_transition : 6;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.000907032;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.06348, 0.1605, 0.898"); }
        fall_constraint (constraint) { values ("-0.14844, 0, 4.531"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.65625, 4.44375, 28.359"); }
        fall_constraint (constraint) { values ("0.22656, 0.0599, -4"); }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.000909459;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.06641, 0.1605, 0.898"); }
        fall_constraint (constraint) { values ("-0.14844, 0, 4.531"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.65625, 4.4067, 28.359"); }
        fall_constraint (constraint) { values ("0.22285, 0.0599, -4"); }
      }
    }
    pin (X) {
      direction : output;
      function : "IQ&PC";
      max_capacitance : 0.005;
      max_transition : 6.1378;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.220353, 0.25426, 0.312122", \
            "0.638687, 0.754487, 0.916416", \
            "1.54483, 2.14475, 2.64488" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.0906179, 0.107218, 0.160831", \
            "0.762864, 0.712818, 0.665302", \
            "5.93306, 5.7895, 5.5428" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0322663, 0.0592477, 0.11076", \
            "0.0339676, 0.0645546, 0.125147", \
            "0.0347837, 0.0664918, 0.130685" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.166327, 0.195111, 0.288641", \
            "0.966266, 0.997062, 1.06677", \
            "6.01989, 6.05466, 6.1378" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00668429, 0.00610256, 0.00584269", \
            "0.00465313, 0.00214756, -0.00189302", \
            "0.00312644, 0.000807825, -0.00564692" );
        }
        fall_power (energy_1) {
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" );
        }
      }
    }
    pin (X_N) {
      direction : output;
      function : "IQN&PC";
      max_capacitance : 0.005;
      max_transition : 6.13848;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.214664, 0.251191, 0.308719", \
            "0.618821, 0.75008, 0.913189", \
            "1.45555, 2.12171, 2.63381" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.092451, 0.106558, 0.158684", \
            "0.775385, 0.723085, 0.669267", \
            "5.93462, 5.8115, 5.556" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0304831, 0.0572472, 0.108441", \
            "0.0321215, 0.062324, 0.122861", \
            "0.0329863, 0.0645048, 0.128645" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.165951, 0.193889, 0.285123", \
            "0.966224, 0.99639, 1.06522", \
            "6.01986, 6.05474, 6.13848" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00668429, 0.00610256, 0.00584269", \
            "0.00465313, 0.00214756, -0.00189302", \
            "0.00312644, 0.000807825, -0.00564692" );
        }
        fall_power (energy_1) {
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" );
        }
      }
    }
  }
  cell (ecrl_buf_2) {
    area : 11.1888;
    cell_leakage_power : 0.322273;
    leakage_power () {
      when : "A&!A_N&PC";
      value : 0.471519;
    }
    leakage_power () {
      when : "!A&A_N&PC";
      value : 0.471519;
    }
    leakage_power () {
      when : "!A&!A_N&!PC";
      value : 0.0237796;
    }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    statetable ("PC A A_N", "IQ IQN") {
      table : "L - - : - - : N N, \
               H L H : - - : L H, \
               H H L : - - : H L, \
               H L L : - - : N N";
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 0.00825922;
      max_transition : 6;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00109022;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.11621, 0.2901, 1.367"); }
        fall_constraint (constraint) { values ("-0.15625, -0.0247, 4.531"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.63281, 4.2956, 27.656"); }
        fall_constraint (constraint) { values ("0.24512, 0.1302, 0.75"); }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.00109207;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.11621, 0.3086, 1.367"); }
        fall_constraint (constraint) { values ("-0.15625, -0.0247, 4.531"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.63281, 4.2956, 27.656"); }
        fall_constraint (constraint) { values ("0.24326, 0.1302, 0.75"); }
      }
    }
    pin (X) {
      direction : output;
      function : "IQ&PC";
      max_capacitance : 0.01;
      max_transition : 6.12633;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_2) {
          values ( \
            "0.208756, 0.248686, 0.305001", \
            "0.56549, 0.717138, 0.884823", \
            "1.17784, 1.85453, 2.53093" );
        }
        rise_transition (delay_2) {
          values ( \
            "0.0908196, 0.102122, 0.15123", \
            "0.796968, 0.736072, 0.676646", \
            "6.0415, 5.86187, 5.59993" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_2) {
          values ( \
            "0.0247294, 0.0517108, 0.103618", \
            "0.0257435, 0.0557009, 0.114914", \
            "0.0262462, 0.0571056, 0.11966" );
        }
        fall_transition (delay_2) {
          values ( \
            "0.160948, 0.187746, 0.278554", \
            "0.960264, 0.989681, 1.0576", \
            "6.01316, 6.04575, 6.12633" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_2) {
          values ( \
            "0.0104104, 0.00976044, 0.00838055", \
            "0.00635725, 0.0027278, -0.00591371", \
            "0.00349708, 0.000365156, -0.0128572" );
        }
        fall_power (energy_2) {
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" );
        }
      }
    }
    pin (X_N) {
      direction : output;
      function : "IQN&PC";
      max_capacitance : 0.01;
      max_transition : 6.12834;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_2) {
          values ( \
            "0.203535, 0.247162, 0.303028", \
            "0.54582, 0.710239, 0.884435", \
            "1.3146, 1.95376, 2.46385" );
        }
        rise_transition (delay_2) {
          values ( \
            "0.0926378, 0.102477, 0.150438", \
            "0.805747, 0.741427, 0.679548", \
            "5.9414, 5.8711, 5.60768" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_2) {
          values ( \
            "0.0238538, 0.0506871, 0.102547", \
            "0.0248661, 0.0546409, 0.113938", \
            "0.0253866, 0.0562683, 0.118959" );
        }
        fall_transition (delay_2) {
          values ( \
            "0.160925, 0.187299, 0.276894", \
            "0.96043, 0.989532, 1.05722", \
            "6.01327, 6.04624, 6.12834" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_2) {
          values ( \
            "0.0104104, 0.00976044, 0.00838055", \
            "0.00635725, 0.0027278, -0.00591371", \
            "0.00349708, 0.000365156, -0.0128572" );
        }
        fall_power (energy_2) {
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" );
        }
      }
    }
  }
}
