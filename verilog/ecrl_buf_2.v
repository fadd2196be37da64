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
    (PC => X) = (0.6295, 0.03978);
    (PC => X_N) = (0.6269, 0.039);
    $setuphold(posedge PC, posedge A, 0.1795, 5.356);
    $setuphold(posedge PC, negedge A, 0.4837, -0.369);
    $setuphold(posedge PC, posedge A_N, 0.1945, 5.356);
    $setuphold(posedge PC, negedge A_N, 0.4837, -0.369);
  endspecify
endmodule
