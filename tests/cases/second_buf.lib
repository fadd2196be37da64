/* written for tests/test_second_opinion.py, after the form of the characterisation's Liberty */
library (ecrl__tt_025C_1v80) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.8;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 75;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 75;
  slew_lower_threshold_pct_rise : 60;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 60;
  slew_upper_threshold_pct_fall : 90;
  lu_table_template (delay) {
    variable_1 : input_net_transition;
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
  lu_table_template (constraint) {
    variable_1 : related_pin_transition;
    index_1 ("0.15, 0.948, 6");
  }
  cell (ecrl_buf_1) {
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 0.0046;
    }
    pin (A) {
      direction : input;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.3, -0.02, -0.1"); }
        fall_constraint (constraint) { values ("-0.08, 0.39, 5.9"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.7, 4.7, 29.9"); }
        fall_constraint (constraint) { values ("0.13, -0.36, -4"); }
      }
    }
    pin (X) {
      direction : output;
      function : "(A)&PC";
      max_capacitance : 0.005;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay) {
          values ( \
            "0.18, 0.21, 0.26", \
            "0.48, 0.6, 0.75", \
            "1.06, 1.56, 1.96" );
        }
        rise_transition (delay) { values ("0.095, 0.1, 0.129", "0.85, 0.8, 0.74", "5.96, 5.93, 5.84"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay) { values ("0.023, 0.0425, 0.079", "0.024, 0.045, 0.087", "0.024, 0.046, 0.089"); }
        fall_transition (delay) { values ("0.16, 0.176, 0.22", "0.96, 0.98, 1.02", "6.01, 6.03, 6.08"); }
      }
    }
    pin (X_N) {
      direction : output;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        rise_transition (delay) { values ("0.098, 0.101, 0.128", "0.86, 0.81, 0.74", "5.96, 5.93, 5.85"); }
      }
    }
  }
  cell (ecrl_buf_2) {
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 0.0083;
    }
    pin (X) {
      direction : output;
      function : "(A)&PC";
      max_capacitance : 0.01;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_2) { values ("0.17, 0.2, 0.25", "0.43, 0.57, 0.72", "0.73, 1.37, 1.91"); }
        rise_transition (delay_2) { values ("0.098, 0.099, 0.123", "0.87, 0.8, 0.75", "5.96, 5.96, 5.84"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay_2) { values ("0.018, 0.037, 0.074", "0.018, 0.039, 0.08", "0.018, 0.039, 0.082"); }
        fall_transition (delay_2) { values ("0.156, 0.172, 0.217", "0.95, 0.97, 1.01", "6.01, 6.03, 6.07"); }
      }
    }
    pin (X_N) {
      direction : output;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        rise_transition (delay_2) { values ("0.1, 0.1002, 0.123", "0.88, 0.81, 0.75", "6.01, 5.94, 5.85"); }
      }
    }
  }
}
