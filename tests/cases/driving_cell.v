module driving_cell (CLK, D, Q);
  input CLK, D;
  output Q;
  wire first, second;

  INVx1_ASAP7_75t_R u1 (.A(D), .Y(first));
  INVx1_ASAP7_75t_R u2 (.A(first), .Y(second));
  DFFHQNx1_ASAP7_75t_R r1 (.CLK(CLK), .D(second), .QN(Q));
endmodule
