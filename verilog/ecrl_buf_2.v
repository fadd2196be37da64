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
    (PC => X) = (0.5729, 0.03889);
    (PC => X_N) = (0.5691, 0.03816);
    $setuphold(posedge PC, posedge A, 0.179, 4.518);
    $setuphold(posedge PC, negedge A, 0.3456, -0.2333);
    $setuphold(posedge PC, posedge A_N, 0.179, 4.518);
    $setuphold(posedge PC, negedge A_N, 0.3456, -0.2333);
  endspecify
endmodule
