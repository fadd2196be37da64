/* written by the hoist-charge characterisation (ecrl/liberty.py) */
library (ecrl__tt_025C_1v80) {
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
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions (tt_025C_1v80) {
    process : 1.0; temperature : 25; voltage : 1.8;
  }
  default_operating_conditions : tt_025C_1v80;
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
    cell_leakage_power : 0.0227827;
    leakage_power () {
      when : "A&!A_N&PC";
      value : 0.029257;
    }
    leakage_power () {
      when : "!A&A_N&PC";
      value : 0.029257;
    }
    leakage_power () {
      when : "!A&!A_N&!PC";
      value : 0.00983398;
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
      capacitance : 0.00463002;
      max_transition : 6;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.000924891;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.01367, -0.0062, -0.156"); }
        fall_constraint (constraint) { values ("-0.08203, 0.395, 5.781"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.703125, 4.6659, 30"); }
        fall_constraint (constraint) { values ("0.13564, -0.3623, -4"); }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.000926515;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.01367, -0.0062, -0.039"); }
        fall_constraint (constraint) { values ("-0.08203, 0.395, 5.781"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.703125, 4.6659, 30"); }
        fall_constraint (constraint) { values ("0.13193, -0.3623, -4"); }
      }
    }
    pin (X) {
      direction : output;
      function : "IQ&PC";
      max_capacitance : 0.005;
      max_transition : 6.07944;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.178015, 0.211209, 0.257417", \
            "0.500686, 0.60413, 0.747013", \
            "0.983854, 1.51539, 2.08523" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.0953027, 0.100395, 0.129017", \
            "0.845443, 0.7862, 0.736206", \
            "6.00139, 5.93428, 5.80129" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0228462, 0.0425541, 0.0790669", \
            "0.0235043, 0.0447399, 0.087014", \
            "0.023864, 0.0455558, 0.0893394" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.159067, 0.176153, 0.223531", \
            "0.958079, 0.976548, 1.01853", \
            "6.01076, 6.03088, 6.07944" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00682901, 0.00583226, 0.0053542", \
            "0.00584618, 0.00241253, -0.0040952", \
            "0.00613515, 0.00299439, -0.00762949" );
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
      max_transition : 6.0802;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.17265, 0.208641, 0.255274", \
            "0.481778, 0.600485, 0.743485", \
            "1.20572, 1.46651, 2.09319" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.0978262, 0.101256, 0.127806", \
            "0.858234, 0.793861, 0.740934", \
            "5.96118, 5.93486, 5.81089" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0215089, 0.0410472, 0.0776592", \
            "0.0221625, 0.0432015, 0.0852106", \
            "0.022546, 0.0441512, 0.0879296" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.158954, 0.175686, 0.222087", \
            "0.958134, 0.976176, 1.01856", \
            "6.01075, 6.03085, 6.0802" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00682901, 0.00583226, 0.0053542", \
            "0.00584618, 0.00241253, -0.0040952", \
            "0.00613515, 0.00299439, -0.00762949" );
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
    cell_leakage_power : 0.048573;
    leakage_power () {
      when : "A&!A_N&PC";
      value : 0.0637561;
    }
    leakage_power () {
      when : "!A&A_N&PC";
      value : 0.0637562;
    }
    leakage_power () {
      when : "!A&!A_N&!PC";
      value : 0.0182065;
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
      capacitance : 0.00825075;
      max_transition : 6;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00111009;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.06055, 0.179, 0.43"); }
        fall_constraint (constraint) { values ("-0.10156, 0.3456, 5.469"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.67969, 4.5178, 29.063"); }
        fall_constraint (constraint) { values ("0.16348, -0.2333, -4"); }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0011118;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.06055, 0.179, 0.3125"); }
        fall_constraint (constraint) { values ("-0.10156, 0.3456, 5.781"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.67969, 4.5178, 29.063"); }
        fall_constraint (constraint) { values ("0.16162, -0.2333, -4"); }
      }
    }
    pin (X) {
      direction : output;
      function : "IQ&PC";
      max_capacitance : 0.01;
      max_transition : 6.07376;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_2) {
          values ( \
            "0.166401, 0.205726, 0.253569", \
            "0.43187, 0.572902, 0.722075", \
            "0.732061, 1.36628, 1.9091" );
        }
        rise_transition (delay_2) {
          values ( \
            "0.0981157, 0.0993796, 0.12319", \
            "0.871809, 0.803025, 0.748244", \
            "5.96442, 5.9606, 5.84272" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_2) {
          values ( \
            "0.0176191, 0.0371636, 0.0735404", \
            "0.0180321, 0.0388936, 0.0803741", \
            "0.0182135, 0.0394603, 0.0823183" );
        }
        fall_transition (delay_2) {
          values ( \
            "0.156101, 0.172051, 0.216879", \
            "0.954806, 0.972429, 1.01407", \
            "6.00716, 6.02615, 6.07376" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_2) {
          values ( \
            "0.010293, 0.00914487, 0.00749925", \
            "0.00841287, 0.0034904, -0.0103316", \
            "0.0083036, 0.00496155, -0.0168111" );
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
      max_transition : 6.07505;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_2) {
          values ( \
            "0.162121, 0.204543, 0.252418", \
            "0.428693, 0.569142, 0.718595", \
            "0.994127, 1.40223, 1.99788" );
        }
        rise_transition (delay_2) {
          values ( \
            "0.0999725, 0.100246, 0.12302", \
            "0.876119, 0.808416, 0.750986", \
            "6.00833, 5.93872, 5.84685" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_2) {
          values ( \
            "0.0169641, 0.0364096, 0.0728752", \
            "0.0173858, 0.038155, 0.0794547", \
            "0.0176136, 0.0388673, 0.0818399" );
        }
        fall_transition (delay_2) {
          values ( \
            "0.156139, 0.172106, 0.216346", \
            "0.954917, 0.972395, 1.01442", \
            "6.00722, 6.02636, 6.07505" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_2) {
          values ( \
            "0.010293, 0.00914487, 0.00749925", \
            "0.00841287, 0.0034904, -0.0103316", \
            "0.0083036, 0.00496155, -0.0168111" );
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
