// X leaves from depth 1 and the copy of B on Y from depth 0
module block_two_depths (A, A_N, B, B_N, PC0, PC1, PC2, PC3, X, X_N, Y, Y_N);
  input A, A_N, B, B_N, PC0, PC1, PC2, PC3;
  output X, X_N, Y, Y_N;
  wire a, a_n;

  ecrl_buf_1 u_a (.A(A), .A_N(A_N), .PC(PC0), .X(a), .X_N(a_n));
  ecrl_buf_1 u_b (.A(B), .A_N(B_N), .PC(PC0), .X(Y), .X_N(Y_N));
  ecrl_and2_1 u_and (.A(a), .A_N(a_n), .B(Y), .B_N(Y_N), .PC(PC1), .X(X), .X_N(X_N));
endmodule
