// written by the hoist-charge generator, ecrl/verilog.py
`timescale 1ns / 1ps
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
  specify
    (PC => X) = (0.66, 0.04591);
    (PC => X_N) = (0.6517, 0.0442);
    $setuphold(posedge PC, posedge A, -0.01496, 5.535);
    $setuphold(posedge PC, negedge A, 0.5236, -0.4827);
    $setuphold(posedge PC, posedge A_N, 0, 5.535);
    $setuphold(posedge PC, negedge A_N, 0.5236, -0.4827);
  endspecify
endmodule
