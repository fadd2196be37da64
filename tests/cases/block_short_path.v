// operand B reaches the gate at depth 1 straight from the input, one stage short
module block_short_path (A, A_N, B, B_N, PC0, PC1, PC2, PC3, X, X_N);
  input A, A_N, B, B_N, PC0, PC1, PC2, PC3;
  output X, X_N;
  wire a, a_n;

  ecrl_buf_1 u_a (.A(A), .A_N(A_N), .PC(PC0), .X(a), .X_N(a_n));
  ecrl_and2_1 u_and (.A(a), .A_N(a_n), .B(B), .B_N(B_N), .PC(PC1), .X(X), .X_N(X_N));
endmodule
