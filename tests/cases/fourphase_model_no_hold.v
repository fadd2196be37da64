// a buffer model that follows the Liberty function and so loses X in the hold quarter
module ecrl_buf_1 (A, A_N, PC, X, X_N);
  input A, A_N, PC;
  output X, X_N;

  assign X = PC & A;
  assign X_N = PC & A_N;
endmodule
