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
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.15, 0.948, 6");
    index_2 ("0.0005, 0.002, 0.005");
  }
  lu_table_template (constraint) {
    variable_1 : related_pin_transition;
    index_1 ("0.15, 0.948, 6");
  }
  power_lut_template (energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.15, 0.948, 6");
    index_2 ("0.0005, 0.002, 0.005");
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
      table : "L - - : - - : L L, \
               H L H : - - : L H, \
               H H L : - - : H L, \
               H L L : - - : N N";
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 0.00440273;
      max_transition : 6;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.000907713;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.42347, 0.1612, 1.02"); }
        fall_constraint (constraint) { values ("-0.14796, -0.0138, 4.577"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.65598, 4.4222, 28.338"); }
        fall_constraint (constraint) { values ("0.22682, 0.0594, -3.945"); }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.000909454;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.42347, 0.1612, 1.108"); }
        fall_constraint (constraint) { values ("-0.14796, -0.0138, 4.461"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.65598, 4.4222, 28.338"); }
        fall_constraint (constraint) { values ("0.22267, 0.0594, -3.945"); }
      }
    }
    pin (X) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.005;
      max_transition : 6.13838;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay) {
          values ( \
            "0.220269, 0.254425, 0.312266", \
            "0.626331, 0.752994, 0.917887", \
            "1.59334, 1.98424, 2.6067" );
        }
        rise_transition (delay) {
          values ( \
            "0.0906573, 0.107241, 0.159589", \
            "0.776754, 0.717846, 0.666729", \
            "5.927, 5.83953, 5.59665" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay) {
          values ( \
            "0.0322355, 0.0592142, 0.110565", \
            "0.0339833, 0.0645502, 0.125006", \
            "0.0347628, 0.0665579, 0.130953" );
        }
        fall_transition (delay) {
          values ( \
            "0.166387, 0.195157, 0.28887", \
            "0.966245, 0.996596, 1.06563", \
            "6.01979, 6.05458, 6.13838" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy) {
          values ( \
            "0.0066812, 0.00611496, 0.00584762", \
            "0.00463005, 0.00215302, -0.00183905", \
            "0.00333704, 0.000943768, -0.00555539" );
        }
        fall_power (energy) {
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" );
        }
      }
    }
    pin (X_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.005;
      max_transition : 6.13848;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay) {
          values ( \
            "0.214667, 0.251188, 0.308701", \
            "0.618819, 0.750113, 0.913204", \
            "1.45555, 2.12181, 2.63391" );
        }
        rise_transition (delay) {
          values ( \
            "0.0926873, 0.106822, 0.157691", \
            "0.791111, 0.726614, 0.670829", \
            "5.93025, 5.8528, 5.6126" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay) {
          values ( \
            "0.0304831, 0.0572472, 0.108441", \
            "0.0321215, 0.062324, 0.122861", \
            "0.0329863, 0.0645048, 0.128645" );
        }
        fall_transition (delay) {
          values ( \
            "0.165996, 0.193889, 0.28512", \
            "0.966224, 0.996285, 1.06472", \
            "6.01986, 6.05474, 6.13848" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy) {
          values ( \
            "0.0066812, 0.00611496, 0.00584762", \
            "0.00463005, 0.00215302, -0.00183905", \
            "0.00333704, 0.000943768, -0.00555539" );
        }
        fall_power (energy) {
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" );
        }
      }
    }
  }
}
