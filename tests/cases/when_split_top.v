module when_split_top (CLK, D, RESET_B, Q, Q_N);
  input CLK;
  input D;
  input RESET_B;
  output Q;
  output Q_N;

  sg13g2_dfrbp_2 u0 (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q), .Q_N(Q_N));
endmodule
