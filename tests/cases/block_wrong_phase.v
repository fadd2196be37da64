// the gate at depth 1 runs on PC2 in place of PC1
module block_wrong_phase (A, A_N, B, B_N, PC0, PC1, PC2, PC3, X, X_N);
  input A, A_N, B, B_N, PC0, PC1, PC2, PC3;
  output X, X_N;
  wire a, a_n, b, b_n;

  ecrl_buf_1 u_a (.A(A), .A_N(A_N), .PC(PC0), .X(a), .X_N(a_n));
  ecrl_buf_1 u_b (.A(B), .A_N(B_N), .PC(PC0), .X(b), .X_N(b_n));
  ecrl_and2_1 u_and (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .PC(PC2), .X(X), .X_N(X_N));
endmodule
