// a buffer model that does not compile
module ecrl_buf_1 (A, A_N, PC, X, X_N);
  input A, A_N, PC;
  output X, X_N;
  assign X = PC & ;
endmodule
