module latch_opening (CLK, D, Q);
  input CLK, D;
  output Q;
  wire early, clock, buffered, open, inverted;

  BUFx2_ASAP7_75t_R c1 (.A(CLK), .Y(early));
  BUFx2_ASAP7_75t_R c2 (.A(early), .Y(clock));
  BUFx2_ASAP7_75t_R u1 (.A(D), .Y(buffered));
  DHLx1_ASAP7_75t_R lh (.CLK(clock), .D(buffered), .Q(open));
  INVx1_ASAP7_75t_R u2 (.A(open), .Y(inverted));
  DFFHQNx1_ASAP7_75t_R r1 (.CLK(clock), .D(inverted), .QN(Q));
endmodule
