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
      capacitance : 0.00496589;
      max_transition : 6;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.000828885;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0056, 0, -0.4"); }
        fall_constraint (constraint) { values ("-0.0774667, 0.543547, 5.78667"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("1.0024, 5.5352, 29.92"); }
        fall_constraint (constraint) { values ("0.124227, -0.492184, -4"); }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.000840557;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0084, 0.01496, -0.24"); }
        fall_constraint (constraint) { values ("-0.0774667, 0.543547, 5.78667"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9968, 5.5352, 29.92"); }
        fall_constraint (constraint) { values ("0.118907, -0.492184, -4"); }
      }
    }
    pin (X) {
      direction : output;
      function : "IQ&PC";
      max_capacitance : 0.005;
      max_transition : 6.08238;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.218165, 0.258216, 0.314159", \
            "0.555269, 0.665413, 0.824871", \
            "1.26621, 1.49349, 2.11855" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.139548, 0.13989, 0.157005", \
            "1.01259, 0.954485, 0.894767", \
            "5.97453, 5.91092, 5.79511" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0239942, 0.0442843, 0.082694", \
            "0.024583, 0.0460161, 0.0884642", \
            "0.0249344, 0.0468618, 0.090919" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.219832, 0.236973, 0.280637", \
            "1.13301, 1.15187, 1.19563", \
            "6.01154, 6.03228, 6.08238" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00666459, 0.00498297, 0.00347472", \
            "0.00597179, 0.00242555, -0.00449317", \
            "0.00625344, 0.00311586, -0.0074764" );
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
      max_transition : 6.08121;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.211957, 0.255239, 0.311838", \
            "0.534837, 0.654464, 0.819037", \
            "1.22829, 1.4771, 2.10385" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.143595, 0.141457, 0.156726", \
            "1.0287, 0.962055, 0.899881", \
            "5.97776, 5.91901, 5.80162" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0225667, 0.0426497, 0.0809758", \
            "0.0231439, 0.0443142, 0.0865542", \
            "0.0234871, 0.0451441, 0.0889599" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.219669, 0.236264, 0.278963", \
            "1.13289, 1.15136, 1.19451", \
            "6.01143, 6.03174, 6.08121" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00666459, 0.00498297, 0.00347472", \
            "0.00597179, 0.00242555, -0.00449317", \
            "0.00625344, 0.00311586, -0.0074764" );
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
      capacitance : 0.0087596;
      max_transition : 6;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.000924372;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0644, 0.17952, 0.4"); }
        fall_constraint (constraint) { values ("-0.0998667, 0.483707, 5.78667"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9632, 5.35568, 28.96"); }
        fall_constraint (constraint) { values ("0.154373, -0.369013, -4"); }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.00092619;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0672, 0.19448, 0.48"); }
        fall_constraint (constraint) { values ("-0.0998667, 0.483707, 5.78667"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9632, 5.35568, 28.96"); }
        fall_constraint (constraint) { values ("0.1526, -0.369013, -4"); }
      }
    }
    pin (X) {
      direction : output;
      function : "IQ&PC";
      max_capacitance : 0.01;
      max_transition : 6.076;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_2) {
          values ( \
            "0.203223, 0.250053, 0.308398", \
            "0.4767, 0.629541, 0.796178", \
            "1.07912, 1.41591, 2.01544" );
        }
        rise_transition (delay_2) {
          values ( \
            "0.145935, 0.140382, 0.15329", \
            "1.05424, 0.9723, 0.910152", \
            "6.00401, 5.93728, 5.81854" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_2) {
          values ( \
            "0.0184104, 0.0384506, 0.0764743", \
            "0.0187922, 0.0397762, 0.0813806", \
            "0.0193911, 0.041048, 0.0838193" );
        }
        fall_transition (delay_2) {
          values ( \
            "0.216676, 0.232529, 0.273971", \
            "1.1294, 1.14734, 1.19046", \
            "6.00767, 6.02725, 6.076" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_2) {
          values ( \
            "0.0100953, 0.00750662, 0.00375567", \
            "0.00864222, 0.00355612, -0.0112089", \
            "0.00812904, 0.0050765, -0.0166255" );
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
      max_transition : 6.07584;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_2) {
          values ( \
            "0.198249, 0.248898, 0.307332", \
            "0.462772, 0.626912, 0.793814", \
            "1.03394, 1.40978, 2.00778" );
        }
        rise_transition (delay_2) {
          values ( \
            "0.148512, 0.141959, 0.153671", \
            "1.05847, 0.978008, 0.91337", \
            "6.01424, 5.94148, 5.82233" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_2) {
          values ( \
            "0.0177695, 0.0376991, 0.0756799", \
            "0.0181524, 0.0390046, 0.0805166", \
            "0.0187317, 0.0402682, 0.0829456" );
        }
        fall_transition (delay_2) {
          values ( \
            "0.216734, 0.232405, 0.273643", \
            "1.12948, 1.14733, 1.19027", \
            "6.00774, 6.02723, 6.07584" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_2) {
          values ( \
            "0.0100953, 0.00750662, 0.00375567", \
            "0.00864222, 0.00355612, -0.0112089", \
            "0.00812904, 0.0050765, -0.0166255" );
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
      capacitance : 0.0060154;
      max_transition : 6;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.000792821;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0728, 0.05984, -0.24"); }
        fall_constraint (constraint) { values ("-0.1036, 0.483707, 5.57333"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.5376, 3.05184, 16.32"); }
        fall_constraint (constraint) { values ("0.17388, -0.425861, -4"); }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.000847019;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0084, 0, -0.24"); }
        fall_constraint (constraint) { values ("-0.0961333, 0.483707, 5.57333"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9968, 5.5352, 29.92"); }
        fall_constraint (constraint) { values ("0.124227, -0.473235, -4"); }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.000857446;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0308, 0.02992, -0.24"); }
        fall_constraint (constraint) { values ("-0.0625333, 0.603387, 6"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.5152, 3.02192, 16.16"); }
        fall_constraint (constraint) { values ("0.14196, -0.435336, -4"); }
      }
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.000945844;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0, -0.0748, -0.8"); }
        fall_constraint (constraint) { values ("-0.0961333, 0.483707, 5.57333"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9968, 5.5352, 29.92"); }
        fall_constraint (constraint) { values ("0.106493, -0.691152, -4"); }
      }
    }
    pin (X) {
      direction : output;
      function : "IQ&PC";
      max_capacitance : 0.005;
      max_transition : 6.08262;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.249138, 0.285118, 0.337311", \
            "0.605474, 0.72198, 0.86272", \
            "1.33793, 1.63769, 2.17382" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.13305, 0.136082, 0.156563", \
            "0.985699, 0.940323, 0.88341", \
            "5.9651, 5.89504, 5.78182" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0261195, 0.0460398, 0.0838608", \
            "0.0270408, 0.0483512, 0.0905242", \
            "0.0275849, 0.0495038, 0.0934573" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.220035, 0.236557, 0.278469", \
            "1.13359, 1.15205, 1.19479", \
            "6.01243, 6.03309, 6.08262" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00941691, 0.00803015, 0.00665847", \
            "0.00756615, 0.00409072, -0.0029834", \
            "0.00718783, 0.00380236, -0.00654226" );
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
      max_transition : 6.08333;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.220555, 0.258402, 0.315065", \
            "0.572132, 0.674255, 0.830603", \
            "1.31932, 1.57257, 2.13231" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.157831, 0.151077, 0.161692", \
            "1.03891, 0.976948, 0.909373", \
            "5.97682, 5.92133, 5.80386" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0232952, 0.0432145, 0.0813831", \
            "0.0239169, 0.0449386, 0.0870129", \
            "0.024274, 0.045789, 0.08945" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.221232, 0.237961, 0.280858", \
            "1.13469, 1.15332, 1.19636", \
            "6.01332, 6.03393, 6.08333" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00941691, 0.00803015, 0.00665847", \
            "0.00756615, 0.00409072, -0.0029834", \
            "0.00718783, 0.00380236, -0.00654226" );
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
      capacitance : 0.00609273;
      max_transition : 6;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.000901082;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0532, 0.04488, -0.32"); }
        fall_constraint (constraint) { values ("-0.126, 0.443813, 5.46667"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.5376, 3.05184, 16.32"); }
        fall_constraint (constraint) { values ("0.182747, -0.397437, -4"); }
      }
    }
    pin (A1_N) {
      direction : input;
      capacitance : 0.000913949;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0504, 0.0748, -0.16"); }
        fall_constraint (constraint) { values ("-0.122267, 0.40392, 5.14667"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.5432, 3.05184, 16.32"); }
        fall_constraint (constraint) { values ("0.177427, -0.397437, -4"); }
      }
    }
    pin (A2) {
      direction : input;
      capacitance : 0.000829061;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0448, 0.02992, -0.4"); }
        fall_constraint (constraint) { values ("-0.0886667, 0.563493, 5.89333"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.5152, 3.02192, 16.16"); }
        fall_constraint (constraint) { values ("0.154373, -0.397437, -4"); }
      }
    }
    pin (A2_N) {
      direction : input;
      capacitance : 0.000946829;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0336, -0.02992, -0.72"); }
        fall_constraint (constraint) { values ("-0.118533, 0.40392, 5.14667"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.5432, 3.05184, 16.32"); }
        fall_constraint (constraint) { values ("0.1526, -0.653253, -4"); }
      }
    }
    pin (B1) {
      direction : input;
      capacitance : 0.000896712;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("-0.0168, -0.10472, -0.88"); }
        fall_constraint (constraint) { values ("-0.07, 0.563493, 5.89333"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9968, 5.5352, 29.92"); }
        fall_constraint (constraint) { values ("0.133093, -0.634304, -4"); }
      }
    }
    pin (B1_N) {
      direction : input;
      capacitance : 0.000841025;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0336, 0.04488, -0.16"); }
        fall_constraint (constraint) { values ("-0.0774667, 0.58344, 6"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.5376, 3.17152, 17.12"); }
        fall_constraint (constraint) { values ("0.134867, -0.435336, -4"); }
      }
    }
    pin (X) {
      direction : output;
      function : "IQ&PC";
      max_capacitance : 0.005;
      max_transition : 6.08597;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.250794, 0.285938, 0.338451", \
            "0.636573, 0.735115, 0.878197", \
            "1.46353, 1.83772, 2.23509" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.157584, 0.155366, 0.168553", \
            "1.00777, 0.963479, 0.903261", \
            "5.9641, 5.89653, 5.78233" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0277696, 0.0477327, 0.0855906", \
            "0.028529, 0.0497716, 0.091968", \
            "0.0290596, 0.050788, 0.0946499" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.222666, 0.240302, 0.2847", \
            "1.13619, 1.15515, 1.19859", \
            "6.0151, 6.03613, 6.08597" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00962705, 0.00868008, 0.00706111", \
            "0.00776926, 0.00491328, -0.00261436", \
            "0.00890339, 0.00489648, -0.00589791" );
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
      max_transition : 6.08471;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.243751, 0.286874, 0.338418", \
            "0.593109, 0.722552, 0.862434", \
            "1.35965, 1.65921, 2.1685" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.148901, 0.146119, 0.160667", \
            "1.01384, 0.960656, 0.89678", \
            "5.97019, 5.90591, 5.78997" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0259301, 0.045488, 0.0830792", \
            "0.0268989, 0.0478115, 0.0896132", \
            "0.0274378, 0.048947, 0.0925054" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.222008, 0.238329, 0.279934", \
            "1.136, 1.15439, 1.19664", \
            "6.01498, 6.0357, 6.08471" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00962705, 0.00868008, 0.00706111", \
            "0.00776926, 0.00491328, -0.00261436", \
            "0.00890339, 0.00489648, -0.00589791" );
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
