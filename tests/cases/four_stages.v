module four_stages (CLK, D, B, Q);
  input CLK, D, B;
  output Q;
  wire clock, launched, inverted, gated, buffered, captured;

  BUFx2_ASAP7_75t_R cb (.A(CLK), .Y(clock));
  DFFHQNx1_ASAP7_75t_R r1 (.CLK(clock), .D(D), .QN(launched));
  INVx1_ASAP7_75t_R u1 (.A(launched), .Y(inverted));
  NAND2xp5_ASAP7_75t_R u2 (.A(inverted), .B(B), .Y(gated));
  BUFx2_ASAP7_75t_R u3 (.A(gated), .Y(buffered));
  INVx1_ASAP7_75t_R u4 (.A(buffered), .Y(captured));
  DFFHQNx1_ASAP7_75t_R r2 (.CLK(clock), .D(captured), .QN(Q));
endmodule
