// written by the hoist-charge generator, ecrl/verilog.py
`timescale 1ns / 1ps
module ecrl_buf_2 (A, A_N, PC, X, X_N);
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
    (PC => X) = (0.6231, 0.0397);
    (PC => X_N) = (0.6197, 0.03892);
    $setuphold(posedge PC, posedge A, 0.1795, 5.356);
    $setuphold(posedge PC, negedge A, 0.4638, -0.3406);
    $setuphold(posedge PC, posedge A_N, 0.1945, 5.356);
    $setuphold(posedge PC, negedge A_N, 0.4638, -0.3406);
  endspecify
endmodule
