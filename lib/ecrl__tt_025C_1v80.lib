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
    index_1 ("0.21, 1.122, 6");
  }
  lu_table_template (delay_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.21, 1.122, 6");
    index_2 ("0.0005, 0.002, 0.005");
  }
  power_lut_template (energy_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.21, 1.122, 6");
    index_2 ("0.0005, 0.002, 0.005");
  }
  lu_table_template (delay_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.21, 1.122, 6");
    index_2 ("0.001, 0.004, 0.01");
  }
  power_lut_template (energy_2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.21, 1.122, 6");
    index_2 ("0.001, 0.004, 0.01");
  }
  cell (ecrl_buf_1) {
    area : 14.3856;
    cell_leakage_power : 0.0227828;
    leakage_power () {
      when : "A&!A_N&PC";
      value : 0.0292571;
    }
    leakage_power () {
      when : "!A&A_N&PC";
      value : 0.0292571;
    }
    leakage_power () {
      when : "!A&!A_N&!PC";
      value : 0.00983405;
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
      capacitance : 0.00498468;
      max_transition : 6;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00082931;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0056, -0.01496, 0"); }
        fall_constraint (constraint) { values ("-0.0774667, 0.5236, 6"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("1.0024, 5.5352, 29.92"); }
        fall_constraint (constraint) { values ("0.124227, -0.482709, -4"); }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.000840989;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0084, 0, 0"); }
        fall_constraint (constraint) { values ("-0.0774667, 0.5236, 6"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9968, 5.5352, 29.92"); }
        fall_constraint (constraint) { values ("0.118907, -0.482709, -4"); }
      }
    }
    pin (X) {
      direction : output;
      function : "IQ&PC";
      max_capacitance : 0.005;
      max_transition : 6.08057;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.218374, 0.258341, 0.314503", \
            "0.530424, 0.660027, 0.823459", \
            "0.977096, 1.4237, 1.95288" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.140092, 0.139734, 0.156215", \
            "1.031, 0.969942, 0.899802", \
            "5.95437, 5.92157, 5.83698" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0239882, 0.044235, 0.082584", \
            "0.0245364, 0.0459074, 0.0884016", \
            "0.0248274, 0.0466049, 0.0904467" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.219833, 0.236879, 0.28048", \
            "1.13291, 1.15166, 1.19442", \
            "6.01147, 6.03179, 6.08057" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00670314, 0.00500856, 0.00349461", \
            "0.00623794, 0.00264343, -0.00435775", \
            "0.00689132, 0.00373565, -0.00717002" );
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
      max_transition : 6.0794;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.211542, 0.255383, 0.312164", \
            "0.511225, 0.65169, 0.817257", \
            "0.9187, 1.39512, 1.93384" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.144022, 0.141271, 0.15569", \
            "1.04124, 0.977992, 0.90441", \
            "5.95756, 5.92495, 5.84251" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0225647, 0.0425885, 0.0808592", \
            "0.0230959, 0.0442045, 0.0864805", \
            "0.0233801, 0.0448871, 0.0884884" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.219665, 0.236177, 0.279042", \
            "1.13278, 1.15113, 1.19334", \
            "6.01135, 6.03126, 6.0794" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00670314, 0.00500856, 0.00349461", \
            "0.00623794, 0.00264343, -0.00435775", \
            "0.00689132, 0.00373565, -0.00717002" );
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
    area : 17.5824;
    cell_leakage_power : 0.048573;
    leakage_power () {
      when : "A&!A_N&PC";
      value : 0.0637562;
    }
    leakage_power () {
      when : "!A&A_N&PC";
      value : 0.0637561;
    }
    leakage_power () {
      when : "!A&!A_N&!PC";
      value : 0.0182067;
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
      capacitance : 0.00880097;
      max_transition : 6;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.000924852;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0644, 0.17952, 0.64"); }
        fall_constraint (constraint) { values ("-0.1036, 0.46376, 5.89333"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9632, 5.35568, 28.96"); }
        fall_constraint (constraint) { values ("0.156147, -0.340589, -4"); }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.000926673;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0672, 0.19448, 0.64"); }
        fall_constraint (constraint) { values ("-0.1036, 0.46376, 5.89333"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9632, 5.35568, 28.96"); }
        fall_constraint (constraint) { values ("0.154373, -0.340589, -4"); }
      }
    }
    pin (X) {
      direction : output;
      function : "IQ&PC";
      max_capacitance : 0.01;
      max_transition : 6.0744;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_2) {
          values ( \
            "0.202585, 0.250289, 0.308667", \
            "0.468466, 0.623127, 0.792786", \
            "0.756587, 1.27952, 1.83744" );
        }
        rise_transition (delay_2) {
          values ( \
            "0.146106, 0.140198, 0.15286", \
            "1.05983, 0.990633, 0.913734", \
            "5.96476, 5.9333, 5.8579" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_2) {
          values ( \
            "0.0184175, 0.0383671, 0.0763438", \
            "0.0187568, 0.0396962, 0.0813426", \
            "0.0189251, 0.0401965, 0.0830691" );
        }
        fall_transition (delay_2) {
          values ( \
            "0.216694, 0.232647, 0.274229", \
            "1.12933, 1.1472, 1.18928", \
            "6.00762, 6.02673, 6.0744" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_2) {
          values ( \
            "0.0101712, 0.00757139, 0.00379833", \
            "0.00917487, 0.00402429, -0.0109362", \
            "0.00925214, 0.00633839, -0.0160444" );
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
      max_transition : 6.07421;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_2) {
          values ( \
            "0.198002, 0.249124, 0.307555", \
            "0.456568, 0.61967, 0.790147", \
            "0.721926, 1.26615, 1.82903" );
        }
        rise_transition (delay_2) {
          values ( \
            "0.148817, 0.141771, 0.15327", \
            "1.06503, 0.99587, 0.917153", \
            "5.96635, 5.93495, 5.86049" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_2) {
          values ( \
            "0.0177782, 0.0376091, 0.0755455", \
            "0.0181139, 0.0389233, 0.080473", \
            "0.0182797, 0.0394178, 0.0821852" );
        }
        fall_transition (delay_2) {
          values ( \
            "0.216749, 0.232553, 0.273858", \
            "1.1294, 1.14718, 1.18909", \
            "6.0077, 6.02672, 6.07421" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_2) {
          values ( \
            "0.0101712, 0.00757139, 0.00379833", \
            "0.00917487, 0.00402429, -0.0109362", \
            "0.00925214, 0.00633839, -0.0160444" );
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
  cell (ecrl_and2_1) {
    area : 17.5824;
    cell_leakage_power : 0.0271719;
    leakage_power () {
      when : "A&!A_N&B&!B_N&PC";
      value : 0.0325513;
    }
    leakage_power () {
      when : "A&!A_N&!B&B_N&PC";
      value : 0.0341704;
    }
    leakage_power () {
      when : "!A&A_N&B&!B_N&PC";
      value : 0.0292571;
    }
    leakage_power () {
      when : "!A&A_N&!B&B_N&PC";
      value : 0.0292406;
    }
    leakage_power () {
      when : "!A&!A_N&!B&!B_N&!PC";
      value : 0.0106404;
    }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    statetable ("PC A A_N B B_N", "IQ IQN") {
      table : "L - - - - : - - : N N, \
               H L H L H : - - : L H, \
               H L H H L : - - : L H, \
               H H L L H : - - : L H, \
               H H L H L : - - : H L, \
               H L L L L : - - : N N";
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 0.00604123;
      max_transition : 6;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.000793326;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0728, 0.05984, 0.08"); }
        fall_constraint (constraint) { values ("-0.107333, 0.46376, 5.78667"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.5432, 3.05184, 16.32"); }
        fall_constraint (constraint) { values ("0.17388, -0.406912, -4"); }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.000847469;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0084, -0.01496, -0.08"); }
        fall_constraint (constraint) { values ("-0.0961333, 0.483707, 5.89333"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9968, 5.5352, 29.92"); }
        fall_constraint (constraint) { values ("0.124227, -0.46376, -4"); }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.000857921;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0308, 0.02992, 0.08"); }
        fall_constraint (constraint) { values ("-0.0662667, 0.58344, 6.21333"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.5152, 3.02192, 16.32"); }
        fall_constraint (constraint) { values ("0.143733, -0.416387, -4"); }
      }
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.000946367;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0, -0.08976, -0.56"); }
        fall_constraint (constraint) { values ("-0.0961333, 0.483707, 5.89333"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9968, 5.5352, 29.92"); }
        fall_constraint (constraint) { values ("0.106493, -0.662728, -4"); }
      }
    }
    pin (X) {
      direction : output;
      function : "IQ&PC";
      max_capacitance : 0.005;
      max_transition : 6.08084;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.249472, 0.285607, 0.337661", \
            "0.590063, 0.709476, 0.859662", \
            "1.10861, 1.52668, 2.023" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.133238, 0.136245, 0.156588", \
            "1.00952, 0.953476, 0.889155", \
            "5.94829, 5.91492, 5.82524" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0261077, 0.0460041, 0.0837616", \
            "0.0269916, 0.0482455, 0.0904762", \
            "0.02746, 0.0492391, 0.0929803" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.220042, 0.23646, 0.278392", \
            "1.1335, 1.15186, 1.19365", \
            "6.01234, 6.03259, 6.08084" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00947458, 0.00807499, 0.00670396", \
            "0.00789594, 0.00440268, -0.00278801", \
            "0.00787385, 0.0045835, -0.00615356" );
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
      max_transition : 6.08141;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.221016, 0.258641, 0.315674", \
            "0.558381, 0.668493, 0.830132", \
            "1.12335, 1.48685, 1.99244" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.157584, 0.150655, 0.160771", \
            "1.04686, 0.987205, 0.912599", \
            "5.95765, 5.92508, 5.84344" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0232905, 0.0431548, 0.081267", \
            "0.0238604, 0.0448219, 0.0869408", \
            "0.024142, 0.0455044, 0.0889551" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.221193, 0.237858, 0.280776", \
            "1.13455, 1.15307, 1.19511", \
            "6.0132, 6.03335, 6.08141" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00947458, 0.00807499, 0.00670396", \
            "0.00789594, 0.00440268, -0.00278801", \
            "0.00787385, 0.0045835, -0.00615356" );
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
  cell (ecrl_ao21_1) {
    area : 20.7792;
    cell_leakage_power : 0.033109;
    leakage_power () {
      when : "A1&!A1_N&A2&!A2_N&B1&!B1_N&PC";
      value : 0.0325121;
    }
    leakage_power () {
      when : "A1&!A1_N&A2&!A2_N&!B1&B1_N&PC";
      value : 0.0325513;
    }
    leakage_power () {
      when : "A1&!A1_N&!A2&A2_N&B1&!B1_N&PC";
      value : 0.0398116;
    }
    leakage_power () {
      when : "A1&!A1_N&!A2&A2_N&!B1&B1_N&PC";
      value : 0.0374605;
    }
    leakage_power () {
      when : "!A1&A1_N&A2&!A2_N&B1&!B1_N&PC";
      value : 0.0398116;
    }
    leakage_power () {
      when : "!A1&A1_N&A2&!A2_N&!B1&B1_N&PC";
      value : 0.0325513;
    }
    leakage_power () {
      when : "!A1&A1_N&!A2&A2_N&B1&!B1_N&PC";
      value : 0.0399155;
    }
    leakage_power () {
      when : "!A1&A1_N&!A2&A2_N&!B1&B1_N&PC";
      value : 0.0325348;
    }
    leakage_power () {
      when : "!A1&!A1_N&!A2&!A2_N&!B1&!B1_N&!PC";
      value : 0.0108321;
    }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    statetable ("PC A1 A1_N A2 A2_N B1 B1_N", "IQ IQN") {
      table : "L - - - - - - : - - : N N, \
               H L H L H L H : - - : L H, \
               H L H L H H L : - - : H L, \
               H L H H L L H : - - : L H, \
               H L H H L H L : - - : H L, \
               H H L L H L H : - - : L H, \
               H H L L H H L : - - : H L, \
               H H L H L L H : - - : H L, \
               H H L H L H L : - - : H L, \
               H L L L L L L : - - : N N";
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 0.00611745;
      max_transition : 6;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.000901458;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0532, 0.04488, -0.08"); }
        fall_constraint (constraint) { values ("-0.126, 0.423867, 5.68"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.5376, 3.05184, 16.32"); }
        fall_constraint (constraint) { values ("0.182747, -0.378488, -4"); }
      }
    }
    pin (A1_N) {
      direction : input;
      capacitance : 0.000914217;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0504, 0.08976, 0.16"); }
        fall_constraint (constraint) { values ("-0.122267, 0.40392, 5.36"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.5432, 3.05184, 16.32"); }
        fall_constraint (constraint) { values ("0.1792, -0.378488, -4"); }
      }
    }
    pin (A2) {
      direction : input;
      capacitance : 0.000829428;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0448, 0.02992, -0.16"); }
        fall_constraint (constraint) { values ("-0.0886667, 0.543547, 6.21333"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.5152, 3.02192, 16.32"); }
        fall_constraint (constraint) { values ("0.154373, -0.378488, -4"); }
      }
    }
    pin (A2_N) {
      direction : input;
      capacitance : 0.000947108;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0336, -0.01496, -0.48"); }
        fall_constraint (constraint) { values ("-0.118533, 0.40392, 5.36"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.5432, 3.05184, 16.32"); }
        fall_constraint (constraint) { values ("0.154373, -0.624829, -4"); }
      }
    }
    pin (B1) {
      direction : input;
      capacitance : 0.000897214;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0168, -0.10472, -0.64"); }
        fall_constraint (constraint) { values ("-0.07, 0.563493, 6.10667"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9968, 5.5352, 29.92"); }
        fall_constraint (constraint) { values ("0.134867, -0.60588, -4"); }
      }
    }
    pin (B1_N) {
      direction : input;
      capacitance : 0.000841341;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0336, 0.04488, 0.08"); }
        fall_constraint (constraint) { values ("-0.0774667, 0.603387, 6.32"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.5432, 3.20144, 17.28"); }
        fall_constraint (constraint) { values ("0.13664, -0.416387, -4"); }
      }
    }
    pin (X) {
      direction : output;
      function : "IQ&PC";
      max_capacitance : 0.005;
      max_transition : 6.0841;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.251148, 0.286445, 0.338778", \
            "0.634862, 0.728882, 0.875429", \
            "1.38188, 1.67864, 2.13122" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.157379, 0.154849, 0.168338", \
            "1.01896, 0.969969, 0.906207", \
            "5.94765, 5.91437, 5.8248" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0277512, 0.0477006, 0.085491", \
            "0.0284711, 0.0496557, 0.0919257", \
            "0.0289242, 0.0505137, 0.0941654" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.222688, 0.240172, 0.284281", \
            "1.13606, 1.15496, 1.1973", \
            "6.01498, 6.03557, 6.0841" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00968214, 0.00872828, 0.00710787", \
            "0.00810663, 0.00526148, -0.00240926", \
            "0.00961795, 0.00579649, -0.00549558" );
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
      max_transition : 6.08284;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.243919, 0.287454, 0.338766", \
            "0.583299, 0.70943, 0.85931", \
            "1.202, 1.54823, 2.03669" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.149006, 0.145777, 0.16023", \
            "1.026, 0.970749, 0.900826", \
            "5.95128, 5.91824, 5.83174" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0259163, 0.0454476, 0.0829765", \
            "0.0268398, 0.0476962, 0.08956", \
            "0.0273007, 0.0486686, 0.0920253" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.221984, 0.238221, 0.279814", \
            "1.13586, 1.15418, 1.19541", \
            "6.01485, 6.03512, 6.08284" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00968214, 0.00872828, 0.00710787", \
            "0.00810663, 0.00526148, -0.00240926", \
            "0.00961795, 0.00579649, -0.00549558" );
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
}
