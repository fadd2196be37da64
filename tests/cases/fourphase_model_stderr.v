// a buffer model that writes to stderr as it starts
module ecrl_buf_1 (A, A_N, PC, X, X_N);
  input A, A_N, PC;
  output X, X_N;
  reg state;

  initial $fdisplay(32'h8000_0002, "model warning");

  always @(*)
    if (PC && (A ^ A_N))
      state = A;

  assign X = PC & state;
  assign X_N = PC & ~state;
endmodule
