/* made up for the reader's and the Verilog model's tests: each table's middle entry
   is the only one with a 5 in its last place */
library (ecrl__tt_025C_1v80) {
  time_unit : "1ns";
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.15, 0.6, 2.4");
    index_2 ("0.0005, 0.002, 0.005");
  }
  cell (ecrl_buf_1) {
    area : 7.992;
    pin (PC) {
      direction : input;
      clock : true;
    }
    pin (A) {
      direction : input;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.31, 0.25, 0.11"); }
        fall_constraint (constraint) { values ("-0.08, 0.45, 5.8"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.7, 4.65, 29"); }
        fall_constraint (constraint) { values ("0.13, -0.35, -4"); }
      }
    }
    pin (A_N) {
      direction : input;
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint) { values ("0.71, 4.75, 29.1"); }
        fall_constraint (constraint) { values ("0.14, -0.55, -3.9"); }
      }
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint) { values ("0.32, 0.15, 0.12"); }
        fall_constraint (constraint) { values ("-0.07, 0.35, 5.7"); }
      }
    }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay) {
          values ( \
            "0.11, 0.12, 0.13", \
            "0.21, 0.225, 0.23", \
            "0.31, 0.32, 0.33" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay) {
          values ( \
            "0.01, 0.02, 0.03", \
            "0.04, 0.055, 0.06", \
            "0.07, 0.08, 0.09" );
        }
      }
    }
    pin (X_N) {
      direction : output;
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (delay) {
          values ( \
            "0.02, 0.03, 0.04", \
            "0.06, 0.065, 0.07", \
            "0.08, 0.09, 0.1" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay) {
          values ( \
            "0.41, 0.42, 0.43", \
            "0.51, 0.525, 0.53", \
            "0.61, 0.62, 0.63" );
        }
      }
    }
  }
}
