// an instance whose connection list is cut short
module block_garbled (A, A_N, PC0, PC1, PC2, PC3, X, X_N);
  input A, A_N, PC0, PC1, PC2, PC3;
  output X, X_N;

  ecrl_buf_1 u_a (.A(A), .A_N(A_N), .PC(PC0), .X(X), .X_N(X_N;
endmodule
