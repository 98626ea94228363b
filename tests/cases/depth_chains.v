module depth_chains (CLK, B);
  input CLK, B;
  wire clock, s1_back, s1_0, s1_1, s2_back, s2_0, s2_1, s2_2, s4_back, s4_0, s4_1, s4_2, s4_3, s4_4, s8_back,
    s8_0, s8_1, s8_2, s8_3, s8_4, s8_5, s8_6, s8_7, s8_8, s12_back, s12_0, s12_1, s12_2, s12_3, s12_4, s12_5,
    s12_6, s12_7, s12_8, s12_9, s12_10, s12_11, s12_12, f_back, f_0, f_1, f_2, f_3, f_4;

  BUFx2_ASAP7_75t_R cb (.A(CLK), .Y(clock));

  DFFHQNx1_ASAP7_75t_R l1 (.CLK(clock), .D(s1_back), .QN(s1_0));
  INVx1_ASAP7_75t_R s1_u1 (.A(s1_0), .Y(s1_1));
  DFFHQNx1_ASAP7_75t_R c1 (.CLK(clock), .D(s1_1), .QN(s1_back));

  DFFHQNx1_ASAP7_75t_R l2 (.CLK(clock), .D(s2_back), .QN(s2_0));
  INVx1_ASAP7_75t_R s2_u1 (.A(s2_0), .Y(s2_1));
  NAND2xp5_ASAP7_75t_R s2_u2 (.A(s2_1), .B(B), .Y(s2_2));
  DFFHQNx1_ASAP7_75t_R c2 (.CLK(clock), .D(s2_2), .QN(s2_back));

  DFFHQNx1_ASAP7_75t_R l4 (.CLK(clock), .D(s4_back), .QN(s4_0));
  INVx1_ASAP7_75t_R s4_u1 (.A(s4_0), .Y(s4_1));
  NAND2xp5_ASAP7_75t_R s4_u2 (.A(s4_1), .B(B), .Y(s4_2));
  BUFx2_ASAP7_75t_R s4_u3 (.A(s4_2), .Y(s4_3));
  INVx1_ASAP7_75t_R s4_u4 (.A(s4_3), .Y(s4_4));
  DFFHQNx1_ASAP7_75t_R c4 (.CLK(clock), .D(s4_4), .QN(s4_back));

  DFFHQNx1_ASAP7_75t_R l8 (.CLK(clock), .D(s8_back), .QN(s8_0));
  INVx1_ASAP7_75t_R s8_u1 (.A(s8_0), .Y(s8_1));
  NAND2xp5_ASAP7_75t_R s8_u2 (.A(s8_1), .B(B), .Y(s8_2));
  BUFx2_ASAP7_75t_R s8_u3 (.A(s8_2), .Y(s8_3));
  INVx1_ASAP7_75t_R s8_u4 (.A(s8_3), .Y(s8_4));
  NAND2xp5_ASAP7_75t_R s8_u5 (.A(s8_4), .B(B), .Y(s8_5));
  BUFx2_ASAP7_75t_R s8_u6 (.A(s8_5), .Y(s8_6));
  INVx1_ASAP7_75t_R s8_u7 (.A(s8_6), .Y(s8_7));
  NAND2xp5_ASAP7_75t_R s8_u8 (.A(s8_7), .B(B), .Y(s8_8));
  DFFHQNx1_ASAP7_75t_R c8 (.CLK(clock), .D(s8_8), .QN(s8_back));

  DFFHQNx1_ASAP7_75t_R l12 (.CLK(clock), .D(s12_back), .QN(s12_0));
  INVx1_ASAP7_75t_R s12_u1 (.A(s12_0), .Y(s12_1));
  NAND2xp5_ASAP7_75t_R s12_u2 (.A(s12_1), .B(B), .Y(s12_2));
  BUFx2_ASAP7_75t_R s12_u3 (.A(s12_2), .Y(s12_3));
  INVx1_ASAP7_75t_R s12_u4 (.A(s12_3), .Y(s12_4));
  NAND2xp5_ASAP7_75t_R s12_u5 (.A(s12_4), .B(B), .Y(s12_5));
  BUFx2_ASAP7_75t_R s12_u6 (.A(s12_5), .Y(s12_6));
  INVx1_ASAP7_75t_R s12_u7 (.A(s12_6), .Y(s12_7));
  NAND2xp5_ASAP7_75t_R s12_u8 (.A(s12_7), .B(B), .Y(s12_8));
  BUFx2_ASAP7_75t_R s12_u9 (.A(s12_8), .Y(s12_9));
  INVx1_ASAP7_75t_R s12_u10 (.A(s12_9), .Y(s12_10));
  NAND2xp5_ASAP7_75t_R s12_u11 (.A(s12_10), .B(B), .Y(s12_11));
  BUFx2_ASAP7_75t_R s12_u12 (.A(s12_11), .Y(s12_12));
  DFFHQNx1_ASAP7_75t_R c12 (.CLK(clock), .D(s12_12), .QN(s12_back));

  DFFLQNx2_ASAP7_75t_R lf (.CLK(clock), .D(f_back), .QN(f_0));
  INVx1_ASAP7_75t_R f_u1 (.A(f_0), .Y(f_1));
  NAND2xp5_ASAP7_75t_R f_u2 (.A(f_1), .B(B), .Y(f_2));
  BUFx2_ASAP7_75t_R f_u3 (.A(f_2), .Y(f_3));
  INVx1_ASAP7_75t_R f_u4 (.A(f_3), .Y(f_4));
  DFFHQNx1_ASAP7_75t_R cf (.CLK(clock), .D(f_4), .QN(f_back));

endmodule
