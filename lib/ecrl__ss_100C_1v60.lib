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
      capacitance : 0.00495342;
      max_transition : 6;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.000810204;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0644, 0.19448, 0.88"); }
        fall_constraint (constraint) { values ("-0.178267, 0.0648267, 4.18667"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9352, 5.236, 28.48"); }
        fall_constraint (constraint) { values ("0.260773, 0.00997333, -3.848"); }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.000822894;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0672, 0.19448, 0.88"); }
        fall_constraint (constraint) { values ("-0.178267, 0.0648267, 4.18667"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9352, 5.236, 28.48"); }
        fall_constraint (constraint) { values ("0.255453, 0.000498665, -3.848"); }
      }
    }
    pin (X) {
      direction : output;
      function : "IQ&PC";
      max_capacitance : 0.005;
      max_transition : 6.13977;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.271219, 0.312963, 0.375682", \
            "0.695758, 0.836261, 1.01931", \
            "1.47184, 1.99448, 2.60933" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.127945, 0.137045, 0.178226", \
            "0.944185, 0.876773, 0.809225", \
            "5.91633, 5.83722, 5.60296" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0341406, 0.0621698, 0.114952", \
            "0.0355462, 0.0663903, 0.127432", \
            "0.036239, 0.0680897, 0.132387" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.227563, 0.25594, 0.336303", \
            "1.14174, 1.17312, 1.24352", \
            "6.02116, 6.05639, 6.13977" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00637482, 0.00541259, 0.00507134", \
            "0.00480486, 0.00214628, -0.00216884", \
            "0.00360199, 0.00115703, -0.00546279" );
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
      max_transition : 6.13763;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.264596, 0.30942, 0.37242", \
            "0.674505, 0.826661, 1.01221", \
            "1.40177, 1.96016, 2.58713" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.131007, 0.137858, 0.17667", \
            "0.959227, 0.886458, 0.813891", \
            "5.92235, 5.84793, 5.61711" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0321863, 0.0599365, 0.112447", \
            "0.033524, 0.0639553, 0.124661", \
            "0.034195, 0.065609, 0.12951" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.227128, 0.254612, 0.333112", \
            "1.14144, 1.17214, 1.24157", \
            "6.02087, 6.05536, 6.13763" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00637482, 0.00541259, 0.00507134", \
            "0.00480486, 0.00214628, -0.00216884", \
            "0.00360199, 0.00115703, -0.00546279" );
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
      capacitance : 0.00898623;
      max_transition : 6;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.000903978;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.1204, 0.34408, 1.28"); }
        fall_constraint (constraint) { values ("-0.1932, 0.0648267, 4.4"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9016, 5.0864, 27.52"); }
        fall_constraint (constraint) { values ("0.283827, 0.076296, -3.848"); }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.000905855;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.1232, 0.34408, 1.28"); }
        fall_constraint (constraint) { values ("-0.1932, 0.0648267, 4.4"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9016, 5.0864, 27.52"); }
        fall_constraint (constraint) { values ("0.282053, 0.076296, -3.79733"); }
      }
    }
    pin (X) {
      direction : output;
      function : "IQ&PC";
      max_capacitance : 0.01;
      max_transition : 6.12763;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_2) {
          values ( \
            "0.254652, 0.30421, 0.368735", \
            "0.616908, 0.789131, 0.981531", \
            "1.16934, 1.79749, 2.45421" );
        }
        rise_transition (delay_2) {
          values ( \
            "0.130718, 0.135254, 0.170649", \
            "0.986752, 0.90364, 0.825223", \
            "5.93737, 5.87414, 5.66628" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_2) {
          values ( \
            "0.0259755, 0.0537584, 0.106057", \
            "0.0268144, 0.0569387, 0.116596", \
            "0.0272216, 0.0581674, 0.120751" );
        }
        fall_transition (delay_2) {
          values ( \
            "0.221772, 0.248089, 0.323017", \
            "1.1352, 1.16498, 1.23363", \
            "6.01396, 6.04681, 6.12763" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_2) {
          values ( \
            "0.00981163, 0.00839539, 0.00715288", \
            "0.00657011, 0.00277458, -0.0065149", \
            "0.00407667, 0.000994882, -0.0125249" );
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
      max_transition : 6.12727;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_2) {
          values ( \
            "0.249175, 0.302764, 0.367173", \
            "0.602718, 0.785188, 0.978475", \
            "1.12635, 1.78067, 2.44431" );
        }
        rise_transition (delay_2) {
          values ( \
            "0.133669, 0.136585, 0.170523", \
            "0.995453, 0.910315, 0.828983", \
            "5.94021, 5.87836, 5.67406" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_2) {
          values ( \
            "0.0251186, 0.0527504, 0.104967", \
            "0.0259408, 0.0558652, 0.115376", \
            "0.0263395, 0.0570771, 0.119492" );
        }
        fall_transition (delay_2) {
          values ( \
            "0.221806, 0.247893, 0.322236", \
            "1.13531, 1.16492, 1.23327", \
            "6.01407, 6.04677, 6.12727" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_2) {
          values ( \
            "0.00981163, 0.00839539, 0.00715288", \
            "0.00657011, 0.00277458, -0.0065149", \
            "0.00407667, 0.000994882, -0.0125249" );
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
      capacitance : 0.00592623;
      max_transition : 6;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.000784877;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.1344, 0.28424, 0.96"); }
        fall_constraint (constraint) { values ("-0.208133, -0.01496, 3.86667"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.42, 2.42352, 12.96"); }
        fall_constraint (constraint) { values ("0.32816, 0.0952453, -3.74667"); }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.000828344;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.0672, 0.17952, 0.8"); }
        fall_constraint (constraint) { values ("-0.196933, 0.00498665, 4.08"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9296, 5.236, 28.32"); }
        fall_constraint (constraint) { values ("0.25368, 0.0289227, -3.79733"); }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.000834515;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.126, 0.25432, 1.04"); }
        fall_constraint (constraint) { values ("-0.163333, 0.124667, 4.50667"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.392, 2.3936, 12.96"); }
        fall_constraint (constraint) { values ("0.292693, 0.0952453, -3.696"); }
      }
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.000929197;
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
        fall_constraint (constraint) { values ("0.24304, -0.151096, -4"); }
      }
    }
    pin (X) {
      direction : output;
      function : "IQ&PC";
      max_capacitance : 0.005;
      max_transition : 6.13951;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.322385, 0.355152, 0.419238", \
            "0.778975, 0.903103, 1.07158", \
            "1.64296, 2.12253, 2.7001" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.1227, 0.135482, 0.183349", \
            "0.915409, 0.856343, 0.797014", \
            "5.90359, 5.81269, 5.57202" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.03662, 0.0641038, 0.118882", \
            "0.0387678, 0.0693032, 0.129761", \
            "0.0398423, 0.0716306, 0.135664" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.227713, 0.25491, 0.341799", \
            "1.14255, 1.17296, 1.24127", \
            "6.02258, 6.05743, 6.13951" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00991187, 0.00874119, 0.00830982", \
            "0.00657353, 0.00382886, -0.00062121", \
            "0.00465913, 0.00203331, -0.00465279" );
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
      max_transition : 6.14125;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.27108, 0.31332, 0.373839", \
            "0.717858, 0.845916, 1.02778", \
            "1.62054, 2.06761, 2.65592" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.147229, 0.147339, 0.181718", \
            "0.981372, 0.907087, 0.828429", \
            "5.92256, 5.84999, 5.62182" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0333832, 0.0608841, 0.113189", \
            "0.034828, 0.0650372, 0.125483", \
            "0.0355021, 0.0667059, 0.130362" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.229748, 0.257559, 0.336791", \
            "1.14457, 1.17553, 1.24467", \
            "6.02422, 6.05917, 6.14125" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.00991187, 0.00874119, 0.00830982", \
            "0.00657353, 0.00382886, -0.00062121", \
            "0.00465913, 0.00203331, -0.00465279" );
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
      capacitance : 0.00593273;
      max_transition : 6;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.000877546;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.1512, 0.2992, 0.8"); }
        fall_constraint (constraint) { values ("-0.241733, -0.0748, 3.86667"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.4256, 2.42352, 12.96"); }
        fall_constraint (constraint) { values ("0.326387, 0.133144, -3.64533"); }
      }
    }
    pin (A1_N) {
      direction : input;
      capacitance : 0.000884812;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.1316, 0.31416, 1.04"); }
        fall_constraint (constraint) { values ("-0.223067, -0.0748, 3.54667"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.4312, 2.42352, 12.96"); }
        fall_constraint (constraint) { values ("0.321067, 0.133144, -3.64533"); }
      }
    }
    pin (A2) {
      direction : input;
      capacitance : 0.000799539;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.154, 0.28424, 0.8"); }
        fall_constraint (constraint) { values ("-0.200667, 0.0648267, 4.4"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.392, 2.3936, 12.96"); }
        fall_constraint (constraint) { values ("0.298013, 0.142619, -3.59467"); }
      }
    }
    pin (A2_N) {
      direction : input;
      capacitance : 0.00092056;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.1176, 0.20944, 0.56"); }
        fall_constraint (constraint) { values ("-0.219333, -0.0748, 3.54667"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.4256, 2.42352, 12.96"); }
        fall_constraint (constraint) { values ("0.299787, -0.0847733, -4"); }
      }
    }
    pin (B1) {
      direction : input;
      capacitance : 0.000879519;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.028, 0.10472, 0.32"); }
        fall_constraint (constraint) { values ("-0.1708, 0.10472, 4.4"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.9296, 5.236, 28.48"); }
        fall_constraint (constraint) { values ("0.267867, -0.065824, -4"); }
      }
    }
    pin (B1_N) {
      direction : input;
      capacitance : 0.000808782;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.1288, 0.26928, 1.04"); }
        fall_constraint (constraint) { values ("-0.1932, 0.124667, 4.50667"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.4144, 2.57312, 14.08"); }
        fall_constraint (constraint) { values ("0.283827, 0.0857707, -3.696"); }
      }
    }
    pin (X) {
      direction : output;
      function : "IQ&PC";
      max_capacitance : 0.005;
      max_transition : 6.14569;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.323493, 0.35589, 0.413768", \
            "0.807798, 0.914691, 1.07972", \
            "1.94096, 2.2957, 2.81999" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.151459, 0.154842, 0.194182", \
            "0.957298, 0.897858, 0.829505", \
            "5.90261, 5.81321, 5.57311" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.039415, 0.0668828, 0.120457", \
            "0.0412638, 0.071777, 0.132393", \
            "0.0422602, 0.0737885, 0.13778" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.232439, 0.26158, 0.34785", \
            "1.14715, 1.17857, 1.24818", \
            "6.02732, 6.06291, 6.14569" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.0100163, 0.00938447, 0.00852387", \
            "0.00666346, 0.0044377, -0.000311223", \
            "0.00480039, 0.00266751, -0.00417812" );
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
      max_transition : 6.14324;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ( \
            "0.317936, 0.358991, 0.42038", \
            "0.761842, 0.905682, 1.07319", \
            "1.73655, 2.1434, 2.71109" );
        }
        rise_transition (delay_1) {
          values ( \
            "0.138593, 0.143281, 0.184937", \
            "0.951773, 0.884597, 0.814154", \
            "5.90989, 5.82733, 5.59" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_1) {
          values ( \
            "0.0367032, 0.0637703, 0.118685", \
            "0.0389367, 0.0688796, 0.128759", \
            "0.0400057, 0.0711753, 0.13459" );
        }
        fall_transition (delay_1) {
          values ( \
            "0.230872, 0.258163, 0.347924", \
            "1.14666, 1.17699, 1.24442", \
            "6.02707, 6.06203, 6.14324" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ( \
            "0.0100163, 0.00938447, 0.00852387", \
            "0.00666346, 0.0044377, -0.000311223", \
            "0.00480039, 0.00266751, -0.00417812" );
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
