// three ecrl_buf_1 in a chain on PC0 to PC2, routed with a case abstract of the buffer
module pin_access_chain (A, A_N, PC0, PC1, PC2, PC3, X, X_N);
  input A, A_N, PC0, PC1, PC2, PC3;
  output X, X_N;
  wire first, first_n, second, second_n;

  ecrl_buf_1 u_first (.A(A), .A_N(A_N), .PC(PC0), .X(first), .X_N(first_n));
  ecrl_buf_1 u_second (.A(first), .A_N(first_n), .PC(PC1), .X(second), .X_N(second_n));
  ecrl_buf_1 u_third (.A(second), .A_N(second_n), .PC(PC2), .X(X), .X_N(X_N));
endmodule
