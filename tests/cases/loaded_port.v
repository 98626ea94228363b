module loaded_port (CLK, D, Q);
  input CLK, D;
  output Q;
  wire clock, launched, inverted, side1, side2;

  BUFx2_ASAP7_75t_R cb (.A(CLK), .Y(clock));
  DFFHQNx1_ASAP7_75t_R r1 (.CLK(clock), .D(D), .QN(launched));
  INVx1_ASAP7_75t_R u1 (.A(launched), .Y(inverted));
  BUFx2_ASAP7_75t_R u2 (.A(inverted), .Y(Q));
  INVx1_ASAP7_75t_R s1 (.A(Q), .Y(side1));
  INVx1_ASAP7_75t_R s2 (.A(Q), .Y(side2));
endmodule
