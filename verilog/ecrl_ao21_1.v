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
    (PC => X) = (0.7351, 0.04977);
    (PC => X_N) = (0.7226, 0.04781);
    $setuphold(posedge PC, posedge A1, 0.04488, 3.052);
    $setuphold(posedge PC, negedge A1, 0.4438, -0.3974);
    $setuphold(posedge PC, posedge A1_N, 0.0748, 3.052);
    $setuphold(posedge PC, negedge A1_N, 0.4039, -0.3974);
    $setuphold(posedge PC, posedge A2, 0.02992, 3.022);
    $setuphold(posedge PC, negedge A2, 0.5635, -0.3974);
    $setuphold(posedge PC, posedge A2_N, -0.02992, 3.052);
    $setuphold(posedge PC, negedge A2_N, 0.4039, -0.6533);
    $setuphold(posedge PC, posedge B1, -0.1047, 5.535);
    $setuphold(posedge PC, negedge B1, 0.5635, -0.6343);
    $setuphold(posedge PC, posedge B1_N, 0.04488, 3.172);
    $setuphold(posedge PC, negedge B1_N, 0.5834, -0.4353);
  endspecify
endmodule
