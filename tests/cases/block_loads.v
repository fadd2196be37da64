// u_two drives two buffers and u_three three, for the load check alone
module block_loads (A, A_N, PC0, PC1, PC2, PC3, S, S_N);
  input A, A_N, PC0, PC1, PC2, PC3;
  output [4:0] S, S_N;
  wire two, two_n, three, three_n;

  ecrl_buf_1 u_two (.A(A), .A_N(A_N), .PC(PC0), .X(two), .X_N(two_n));
  ecrl_buf_1 u_three (.A(A), .A_N(A_N), .PC(PC0), .X(three), .X_N(three_n));
  ecrl_buf_1 u_sink0 (.A(two), .A_N(two_n), .PC(PC1), .X(S[0]), .X_N(S_N[0]));
  ecrl_buf_1 u_sink1 (.A(two), .A_N(two_n), .PC(PC1), .X(S[1]), .X_N(S_N[1]));
  ecrl_buf_1 u_sink2 (.A(three), .A_N(three_n), .PC(PC1), .X(S[2]), .X_N(S_N[2]));
  ecrl_buf_1 u_sink3 (.A(three), .A_N(three_n), .PC(PC1), .X(S[3]), .X_N(S_N[3]));
  ecrl_buf_1 u_sink4 (.A(three), .A_N(three_n), .PC(PC1), .X(S[4]), .X_N(S_N[4]));
endmodule
