/* a library whose first pin group never closes */
library (block_garbled) {
  capacitive_load_unit (1, pf);
  cell (ecrl_buf_1) {
    pin (A) {
      capacitance : 0.0008;
  }
}
