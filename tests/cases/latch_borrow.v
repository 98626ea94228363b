module latch_borrow (CLK, D, B, Q);
  input CLK, D, B;
  output Q;
  wire clock, first, first_1, first_2, second, second_1, second_2, second_3, open, open_1, open_2, open_3;

  BUFx2_ASAP7_75t_R cb (.A(CLK), .Y(clock));

  DFFHQNx1_ASAP7_75t_R r1 (.CLK(clock), .D(D), .QN(first));
  INVx1_ASAP7_75t_R u1 (.A(first), .Y(first_1));
  NAND2xp5_ASAP7_75t_R u2 (.A(first_1), .B(B), .Y(first_2));

  DFFHQNx1_ASAP7_75t_R r2 (.CLK(clock), .D(first_2), .QN(second));
  INVx1_ASAP7_75t_R v1 (.A(second), .Y(second_1));
  NAND2xp5_ASAP7_75t_R v2 (.A(second_1), .B(B), .Y(second_2));
  BUFx2_ASAP7_75t_R v3 (.A(second_2), .Y(second_3));

  DHLx1_ASAP7_75t_R lh (.CLK(clock), .D(second_3), .Q(open));
  INVx1_ASAP7_75t_R w1 (.A(open), .Y(open_1));
  NAND2xp5_ASAP7_75t_R w2 (.A(open_1), .B(B), .Y(open_2));
  BUFx2_ASAP7_75t_R w3 (.A(open_2), .Y(open_3));
  DFFLQNx2_ASAP7_75t_R r3 (.CLK(clock), .D(open_3), .QN(Q));
endmodule
