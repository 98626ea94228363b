module two_flops (CLK, D, Q);
  input CLK, D;
  output Q;
  wire launched, captured;

  DFFHQNx1_ASAP7_75t_R r1 (.CLK(CLK), .D(D), .QN(launched));
  INVx1_ASAP7_75t_R u1 (.A(launched), .Y(captured));
  DFFHQNx1_ASAP7_75t_R r2 (.CLK(CLK), .D(captured), .QN(Q));
endmodule
