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
    (PC => X) = (0.6041, 0.04474);
    (PC => X_N) = (0.6005, 0.0432);
    $setuphold(posedge PC, posedge A, -0.0062, 4.666);
    $setuphold(posedge PC, negedge A, 0.395, -0.3623);
    $setuphold(posedge PC, posedge A_N, -0.0062, 4.666);
    $setuphold(posedge PC, negedge A_N, 0.395, -0.3623);
  endspecify
endmodule
