/* written for tests/test_power.py: energy tables with hand figures */
library (power_table) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : 25;
  nom_voltage : 1.0;
  power_lut_template (energy_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.3, 1.2, 6");
    index_2 ("0.001, 0.004");
  }
  power_lut_template (energy_2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.3, 1.2, 6");
    index_2 ("0.002, 0.008");
  }
  cell (table_cell_2) {
    area : 2;
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "PC";
      internal_power () {
        related_pin : "PC";
        rise_power (energy_2) {
          values ("0.008, 0.006", "0.004, -0.002", "0.002, -0.006");
        }
        fall_power (energy_2) {
          values ("0, 0", "0, 0", "0, 0");
        }
      }
    }
    pin (X_N) {
      direction : output;
      function : "PC";
      internal_power () {
        related_pin : "PC";
        rise_power (energy_2) {
          values ("0.008, 0.006", "0.004, -0.004", "0.002, -0.008");
        }
        fall_power (energy_2) {
          values ("0, 0", "0, 0", "0, 0");
        }
      }
    }
  }
  cell (table_cell) {
    area : 1;
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 0.001;
    }
    pin (X) {
      direction : output;
      function : "PC";
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ("0.004, 0.003", "0.002, -0.001", "0.001, -0.003");
        }
        fall_power (energy_1) {
          values ("0, 0", "0, 0", "0, 0");
        }
      }
    }
    pin (X_N) {
      direction : output;
      function : "PC";
      internal_power () {
        related_pin : "PC";
        rise_power (energy_1) {
          values ("0.004, 0.003", "0.002, -0.002", "0.001, -0.004");
        }
        fall_power (energy_1) {
          values ("0, 0", "0, 0", "0, 0");
        }
      }
    }
  }
}
