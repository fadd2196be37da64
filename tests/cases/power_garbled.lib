/* written for tests/test_power.py: the tt library cut short */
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
    variable_1 : inp