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
      table : "L - - : - - : L L, \
               H L H : - - : L H, \
               H H L : - - : H L, \
               H L L : - - : N N";
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 0.00465517;
      max_transition : 6;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.000925483;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.29665, -0.0184, -0.117"); }
        fall_constraint (constraint) { values ("-0.0809, 0.3915, 5.86"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.70408, 4.6709, 29.913"); }
        fall_constraint (constraint) { values ("0.13542, -0.3607, -4"); }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.000926469;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.31633, -0.0046, -0.117"); }
        fall_constraint (constraint) { values ("-0.0809, 0.3731, 5.743"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.70408, 4.6709, 29.913"); }
        fall_constraint (constraint) { values ("0.13265, -0.3607, -4"); }
      }
    }
    pin (X) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.005;
      max_transition : 6.08012;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay) {
          values ( \
            "0.17826, 0.211208, 0.257534", \
            "0.478874, 0.599844, 0.745198", \
            "1.05677, 1.56366, 1.95771" );
        }
        rise_transition (delay) {
          values ( \
            "0.0952622, 0.100344, 0.12875", \
            "0.852973, 0.799264, 0.739753", \
            "5.96067, 5.92966, 5.83853" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay) {
          values ( \
            "0.0228237, 0.0425125, 0.0790313", \
            "0.0235102, 0.0447937, 0.0870677", \
            "0.0238397, 0.0455854, 0.0894882" );
        }
        fall_transition (delay) {
          values ( \
            "0.159128, 0.176237, 0.223211", \
            "0.95813, 0.976462, 1.01813", \
            "6.01073, 6.03092, 6.08012" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy) {
          values ( \
            "0.00687373, 0.00582538, 0.00536578", \
            "0.00584933, 0.00237459, -0.00411443", \
            "0.00632923, 0.00300289, -0.00729551" );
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
      max_transition : 6.0802;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay) {
          values ( \
            "0.172646, 0.208653, 0.255276", \
            "0.481791, 0.600534, 0.743516", \
            "1.20572, 1.46656, 2.09326" );
        }
        rise_transition (delay) {
          values ( \
            "0.0978022, 0.10129, 0.12769", \
            "0.862362, 0.807627, 0.743966", \
            "5.96118, 5.93135, 5.84519" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay) {
          values ( \
            "0.0215089, 0.0410472, 0.0776592", \
            "0.0221625, 0.0432015, 0.0852503", \
            "0.022546, 0.0441512, 0.0879296" );
        }
        fall_transition (delay) {
          values ( \
            "0.158967, 0.175686, 0.222087", \
            "0.958134, 0.976123, 1.01856", \
            "6.01075, 6.03085, 6.0802" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy) {
          values ( \
            "0.00687373, 0.00582538, 0.00536578", \
            "0.00584933, 0.00237459, -0.00411443", \
            "0.00632923, 0.00300289, -0.00729551" );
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
