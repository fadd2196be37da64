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
      capacitance : 0.00493656;
      max_transition : 6;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.000809777;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0644, 0.19448, 0.96"); }
        fall_constraint (constraint) { values ("-0.178267, 0.0847733, 4.50667"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9352, 5.236, 28.48"); }
        fall_constraint (constraint) { values ("0.259, -0.008976, -4"); }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.000822461;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0672, 0.20944, 1.04"); }
        fall_constraint (constraint) { values ("-0.178267, 0.0847733, 4.4"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9352, 5.236, 28.48"); }
        fall_constraint (constraint) { values ("0.255453, -0.0184507, -4"); }
      }
    }
    pin (X) {
      direction : output;
      function : "IQ&PC";
      max_capacitance : 0.005;
      max_transition : 6.14247;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.271249, 0.31255, 0.375387", \
            "0.709962, 0.836935, 1.01876", \
            "1.5494, 2.16351, 2.68141" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.128138, 0.137658, 0.180011", \
            "0.928749, 0.868823, 0.807628", \
            "5.89832, 5.78119, 5.56872" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0341926, 0.0623246, 0.115172", \
            "0.0356189, 0.0665136, 0.127837", \
            "0.0364303, 0.0684836, 0.133094" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.227485, 0.25593, 0.336486", \
            "1.14187, 1.17332, 1.24517", \
            "6.02137, 6.05741, 6.14247" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00635178, 0.00539578, 0.00505907", \
            "0.00466253, 0.00203038, -0.00225239", \
            "0.00337419, 0.000909736, -0.00559857" );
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
      max_transition : 6.14035;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.264524, 0.309186, 0.372137", \
            "0.684439, 0.827646, 1.01159", \
            "1.47668, 2.13915, 2.65315" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.131322, 0.13839, 0.178129", \
            "0.941478, 0.879735, 0.812118", \
            "5.9136, 5.79462, 5.59116" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0322306, 0.0600551, 0.112738", \
            "0.0335985, 0.064085, 0.125038", \
            "0.034388, 0.066005, 0.130215" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.227069, 0.254557, 0.333049", \
            "1.1416, 1.17229, 1.2433", \
            "6.02109, 6.05639, 6.14035" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00635178, 0.00539578, 0.00505907", \
            "0.00466253, 0.00203038, -0.00225239", \
            "0.00337419, 0.000909736, -0.00559857" );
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
      capacitance : 0.00895224;
      max_transition : 6;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.000903511;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.1204, 0.34408, 1.44"); }
        fall_constraint (constraint) { values ("-0.1932, 0.0847733, 4.72"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9016, 5.0864, 27.52"); }
        fall_constraint (constraint) { values ("0.283827, 0.0573467, -4"); }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.000905387;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.1232, 0.34408, 1.44"); }
        fall_constraint (constraint) { values ("-0.1932, 0.0847733, 4.72"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9016, 5.0864, 27.52"); }
        fall_constraint (constraint) { values ("0.28028, 0.0573467, -4"); }
      }
    }
    pin (X) {
      direction : output;
      function : "IQ&PC";
      max_capacitance : 0.01;
      max_transition : 6.1281;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_2) {
          values ( \
            "0.254251, 0.304068, 0.368441", \
            "0.624575, 0.793642, 0.981281", \
            "1.35631, 1.99124, 2.48163" );
        }
        rise_transition (delay_2) {
          values ( \
            "0.130758, 0.135561, 0.17016", \
            "0.96439, 0.898038, 0.8223", \
            "5.95041, 5.82683, 5.63693" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_2) {
          values ( \
            "0.0259867, 0.0537653, 0.106293", \
            "0.0268408, 0.0569701, 0.117067", \
            "0.0282249, 0.0592753, 0.121091" );
        }
        fall_transition (delay_2) {
          values ( \
            "0.221771, 0.248257, 0.323449", \
            "1.13524, 1.16537, 1.235", \
            "6.01414, 6.04775, 6.1281" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_2) {
          values ( \
            "0.00975812, 0.00835642, 0.0071244", \
            "0.00632714, 0.00252505, -0.00667701", \
            "0.00377358, 0.00049727, -0.0127821" );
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
      max_transition : 6.12778;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_2) {
          values ( \
            "0.248818, 0.302659, 0.3669", \
            "0.613608, 0.790326, 0.978393", \
            "1.33348, 1.97445, 2.47349" );
        }
        rise_transition (delay_2) {
          values ( \
            "0.133578, 0.136818, 0.170104", \
            "0.973427, 0.904223, 0.825986", \
            "5.95577, 5.83461, 5.64371" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_2) {
          values ( \
            "0.0251275, 0.0527392, 0.105196", \
            "0.0259705, 0.0559004, 0.115843", \
            "0.0273278, 0.0582041, 0.119847" );
        }
        fall_transition (delay_2) {
          values ( \
            "0.221821, 0.248055, 0.322723", \
            "1.13536, 1.1653, 1.23469", \
            "6.01422, 6.0477, 6.12778" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_2) {
          values ( \
            "0.00975812, 0.00835642, 0.0071244", \
            "0.00632714, 0.00252505, -0.00667701", \
            "0.00377358, 0.00049727, -0.0127821" );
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
    cell_leakage_power : 0.16433;
    leakage_power () {
      when : "A&!A_N&B&!B_N&PC";
      value : 0.202709;
    }
    leakage_power () {
      when : "A&!A_N&!B&B_N&PC";
      value : 0.20544;
    }
    leakage_power () {
      when : "!A&A_N&B&!B_N&PC";
      value : 0.200273;
    }
    leakage_power () {
      when : "!A&A_N&!B&B_N&PC";
      value : 0.200255;
    }
    leakage_power () {
      when : "!A&!A_N&!B&!B_N&!PC";
      value : 0.0129741;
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
      capacitance : 0.00590505;
      max_transition : 6;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.000784374;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.1316, 0.26928, 0.96"); }
        fall_constraint (constraint) { values ("-0.208133, -0.01496, 4.08"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.42, 2.3936, 12.96"); }
        fall_constraint (constraint) { values ("0.326387, 0.0668213, -3.89867"); }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.000827893;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0672, 0.19448, 0.88"); }
        fall_constraint (constraint) { values ("-0.200667, 0.00498665, 4.08"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9296, 5.236, 28.32"); }
        fall_constraint (constraint) { values ("0.25368, 0.00997333, -3.94933"); }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.000834038;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.1232, 0.23936, 0.96"); }
        fall_constraint (constraint) { values ("-0.163333, 0.124667, 4.61333"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.392, 2.3936, 12.96"); }
        fall_constraint (constraint) { values ("0.292693, 0.0573467, -3.848"); }
      }
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.000928666;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0644, 0.11968, 0.4"); }
        fall_constraint (constraint) { values ("-0.196933, 0.00498665, 4.08"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9296, 5.236, 28.32"); }
        fall_constraint (constraint) { values ("0.24304, -0.17952, -4"); }
      }
    }
    pin (X) {
      direction : output;
      function : "IQ&PC";
      max_capacitance : 0.005;
      max_transition : 6.14209;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.321469, 0.354601, 0.418816", \
            "0.786155, 0.90942, 1.0727", \
            "1.81096, 2.25421, 2.7926" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.122601, 0.135642, 0.18466", \
            "0.904817, 0.847158, 0.79569", \
            "5.86709, 5.75363, 5.52114" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0366792, 0.0642375, 0.118956", \
            "0.0388427, 0.0694144, 0.130164", \
            "0.0400506, 0.0720221, 0.136365" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.227619, 0.254842, 0.342062", \
            "1.14267, 1.17318, 1.24274", \
            "6.02282, 6.05844, 6.14209" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00985966, 0.0086931, 0.00829524", \
            "0.0063542, 0.00365311, -0.000746648", \
            "0.00434038, 0.00173865, -0.00483145" );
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
      max_transition : 6.14408;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.270975, 0.312868, 0.373647", \
            "0.728079, 0.846651, 1.02698", \
            "1.76428, 2.18997, 2.73249" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.147762, 0.147618, 0.182954", \
            "0.969935, 0.903467, 0.827963", \
            "5.91779, 5.80029, 5.59899" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0334407, 0.0610254, 0.113466", \
            "0.0349153, 0.0651722, 0.125876", \
            "0.0357303, 0.0671339, 0.131091" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.229664, 0.25759, 0.336945", \
            "1.14476, 1.17577, 1.24646", \
            "6.02451, 6.06034, 6.14408" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00985966, 0.0086931, 0.00829524", \
            "0.0063542, 0.00365311, -0.000746648", \
            "0.00434038, 0.00173865, -0.00483145" );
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
    cell_leakage_power : 0.18505;
    leakage_power () {
      when : "A1&!A1_N&A2&!A2_N&B1&!B1_N&PC";
      value : 0.202675;
    }
    leakage_power () {
      when : "A1&!A1_N&A2&!A2_N&!B1&B1_N&PC";
      value : 0.202709;
    }
    leakage_power () {
      when : "A1&!A1_N&!A2&A2_N&B1&!B1_N&PC";
      value : 0.211208;
    }
    leakage_power () {
      when : "A1&!A1_N&!A2&A2_N&!B1&B1_N&PC";
      value : 0.207852;
    }
    leakage_power () {
      when : "!A1&A1_N&A2&!A2_N&B1&!B1_N&PC";
      value : 0.211208;
    }
    leakage_power () {
      when : "!A1&A1_N&A2&!A2_N&!B1&B1_N&PC";
      value : 0.202726;
    }
    leakage_power () {
      when : "!A1&A1_N&!A2&A2_N&B1&!B1_N&PC";
      value : 0.211315;
    }
    leakage_power () {
      when : "!A1&A1_N&!A2&A2_N&!B1&B1_N&PC";
      value : 0.20269;
    }
    leakage_power () {
      when : "!A1&!A1_N&!A2&!A2_N&!B1&!B1_N&!PC";
      value : 0.0130644;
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
      capacitance : 0.00591298;
      max_transition : 6;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.000877005;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.1512, 0.2992, 0.72"); }
        fall_constraint (constraint) { values ("-0.241733, -0.0748, 3.97333"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.4256, 2.3936, 12.96"); }
        fall_constraint (constraint) { values ("0.326387, 0.10472, -3.79733"); }
      }
    }
    pin (A1_N) {
      direction : input;
      capacitance : 0.000884403;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.1316, 0.2992, 1.04"); }
        fall_constraint (constraint) { values ("-0.223067, -0.0748, 3.54667"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.4312, 2.3936, 12.96"); }
        fall_constraint (constraint) { values ("0.321067, 0.10472, -3.79733"); }
      }
    }
    pin (A2) {
      direction : input;
      capacitance : 0.000799131;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.1512, 0.26928, 0.72"); }
        fall_constraint (constraint) { values ("-0.200667, 0.0648267, 4.4"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.392, 2.36368, 12.96"); }
        fall_constraint (constraint) { values ("0.298013, 0.114195, -3.74667"); }
      }
    }
    pin (A2_N) {
      direction : input;
      capacitance : 0.000920298;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.1148, 0.19448, 0.48"); }
        fall_constraint (constraint) { values ("-0.219333, -0.0748, 3.54667"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.4256, 2.3936, 12.96"); }
        fall_constraint (constraint) { values ("0.298013, -0.094248, -4"); }
      }
    }
    pin (B1) {
      direction : input;
      capacitance : 0.000879018;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.028, 0.10472, 0.24"); }
        fall_constraint (constraint) { values ("-0.1708, 0.0847733, 4.4"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9296, 5.236, 28.48"); }
        fall_constraint (constraint) { values ("0.267867, -0.094248, -4"); }
      }
    }
    pin (B1_N) {
      direction : input;
      capacitance : 0.000808491;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.1288, 0.26928, 1.04"); }
        fall_constraint (constraint) { values ("-0.1932, 0.124667, 4.29333"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.4144, 2.5432, 14.08"); }
        fall_constraint (constraint) { values ("0.283827, 0.047872, -3.848"); }
      }
    }
    pin (X) {
      direction : output;
      function : "IQ&PC";
      max_capacitance : 0.005;
      max_transition : 6.14841;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.322644, 0.3554, 0.41348", \
            "0.804959, 0.91743, 1.07988", \
            "2.10634, 2.34778, 2.91132" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.152048, 0.155304, 0.194852", \
            "0.950963, 0.894676, 0.830928", \
            "5.86784, 5.75674, 5.52377" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.039488, 0.0670344, 0.120494", \
            "0.0413517, 0.0718932, 0.132841", \
            "0.0424981, 0.0742199, 0.138509" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.232321, 0.261715, 0.347874", \
            "1.14732, 1.17897, 1.24963", \
            "6.02765, 6.06409, 6.14841" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00996648, 0.00933421, 0.00851026", \
            "0.006444, 0.00423975, -0.000447455", \
            "0.0045156, 0.00237624, -0.00436437" );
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
      max_transition : 6.14599;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.316947, 0.358408, 0.419965", \
            "0.772516, 0.912426, 1.07444", \
            "1.91139, 2.24541, 2.79433" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.139041, 0.144159, 0.186363", \
            "0.941776, 0.879206, 0.813918", \
            "5.88559, 5.77232, 5.54932" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0367759, 0.0639138, 0.118762", \
            "0.0390264, 0.0690022, 0.12917", \
            "0.0402448, 0.0716027, 0.135312" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.23075, 0.258183, 0.347963", \
            "1.14684, 1.17732, 1.24602", \
            "6.02741, 6.06323, 6.14599" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00996648, 0.00933421, 0.00851026", \
            "0.006444, 0.00423975, -0.000447455", \
            "0.0045156, 0.00237624, -0.00436437" );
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
