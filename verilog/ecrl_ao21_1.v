// written by the hoist-charge generator, ecrl/verilog.py
`timescale 1ns / 1ps
module ecrl_ao21_1 (A1, A1_N, A2, A2_N, B1, B1_N, PC, X, X_N);
  input A1, A1_N, A2, A2_N, B1, B1_N, PC;
  output X, X_N;
  reg state;

  // the transistors hold the result while PC is high and the inputs are null
  always @(*)
    if (PC && (A1 ^ A1_N) && (A2 ^ A2_N) && (B1 ^ B1_N))
      state = (A1 & A2) | B1;

  assign X = PC & state;
  assign X_N = PC & ~state;
  specify
    (PC => X) = (0.7289, 0.04966);
    (PC => X_N) = (0.7094, 0.0477);
    $setuphold(posedge PC, posedge A1, 0.04488, 3.052);
    $setuphold(posedge PC, negedge A1, 0.4239, -0.3785);
    $setuphold(posedge PC, posedge A1_N, 0.08976, 3.052);
    $setuphold(posedge PC, negedge A1_N, 0.4039, -0.3785);
    $setuphold(posedge PC, posedge A2, 0.02992, 3.022);
    $setuphold(posedge PC, negedge A2, 0.5435, -0.3785);
    $setuphold(posedge PC, posedge A2_N, -0.01496, 3.052);
    $setuphold(posedge PC, negedge A2_N, 0.4039, -0.6248);
    $setuphold(posedge PC, posedge B1, -0.1047, 5.535);
    $setuphold(posedge PC, negedge B1, 0.5635, -0.6059);
    $setuphold(posedge PC, posedge B1_N, 0.04488, 3.201);
    $setuphold(posedge PC, negedge B1_N, 0.6034, -0.4164);
  endspecify
endmodule
