// written by the hoist-charge generator, ecrl/verilog.py
`timescale 1ns / 1ps
module ecrl_and2_1 (A, A_N, B, B_N, PC, X, X_N);
  input A, A_N, B, B_N, PC;
  output X, X_N;
  reg state;

  // the transistors hold the result while PC is high and the inputs are null
  always @(*)
    if (PC && (A ^ A_N) && (B ^ B_N))
      state = A & B;

  assign X = PC & state;
  assign X_N = PC & ~state;
  specify
    (PC => X) = (0.7095, 0.04825);
    (PC => X_N) = (0.6685, 0.04482);
    $setuphold(posedge PC, posedge A, 0.05984, 3.052);
    $setuphold(posedge PC, negedge A, 0.4638, -0.4069);
    $setuphold(posedge PC, posedge A_N, -0.01496, 5.535);
    $setuphold(posedge PC, negedge A_N, 0.4837, -0.4638);
    $setuphold(posedge PC, posedge B, 0.02992, 3.022);
    $setuphold(posedge PC, negedge B, 0.5834, -0.4164);
    $setuphold(posedge PC, posedge B_N, -0.08976, 5.535);
    $setuphold(posedge PC, negedge B_N, 0.4837, -0.6627);
  endspecify
endmodule
