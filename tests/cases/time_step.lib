/* made here for tests/test_time_step.py: one buffer whose tables differ at every point */
library (time_step) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.8;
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
  cell (ecrl_buf_1) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ("0.2, 0.25, 0.3", "0.5, 0.6, 0.8", "1.2, 1.5, 2.1");
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ("0.0066, 0.005, 0.0035", "0.0059, 0.0024, -0.0045", "0.006, 0.0031, -0.0075");
        }
      }
    }
    pin (X_N) {
      direction : output;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_1) {
          values ("0.21, 0.26, 0.31", "0.51, 0.61, 0.81", "1.1, 1.4, 2.0");
        }
      }
    }
  }
}
