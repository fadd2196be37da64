// written by the hoist-charge generator, ecrl/verilog.py
module ecrl_buf_1 (A, A_N, PC, X, X_N);
  input A, A_N, PC;
  output X, X_N;
  reg state;

  // the transistors hold the result while PC is high and the inputs are null
  always @(*)
    if (PC && (A ^ A_N))
      state = A;

  assign X = PC & state;
  assign X_N = PC & ~state;
endmodule
