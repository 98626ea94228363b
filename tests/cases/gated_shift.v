module gated_shift (CLK, ENA, TE, SE, SI, D, P, Q);
  input CLK, ENA, TE, SE, SI, D, P;
  output Q;
  wire gclk, uclk, enable, data, s1_q, s2_q, s3_q, sc_q, f_q, lh_q, ll_q, n1_1, n2_1, n2_2, n4_1, n4_2, n4_3, n4_4,
    n8_1, n8_2, n8_3, n8_4, n8_5, n8_6, n8_7, n8_8, n12_1, n12_2, n12_3, n12_4, n12_5, n12_6,
    n12_7, n12_8, n12_9, n12_10, n12_11, n12_12, u1_q, u2_q, u3_q, u4_q, u6_q, u7_q, u8_q, u9_q, u10_q, u11_q,
    nu6_1, nu6_2, nu7_1, nu7_2, nu7_3, nu7_4, nu8_1, nu8_2, nu8_3, nu8_4, nu8_5, nu8_6, nu8_7, nu8_8, nu9_1, nu9_2,
    nu10_1, nu10_2, nu11_1, nu11_2;

  // clock gate and ungated branch
  BUFx2_ASAP7_75t_R eb (.A(ENA), .Y(enable));
  ICGx2_ASAP7_75t_R icg (.CLK(CLK), .ENA(enable), .SE(TE), .GCLK(gclk));
  BUFx2_ASAP7_75t_R cb (.A(CLK), .Y(uclk));

  // gated shift register
  BUFx2_ASAP7_75t_R db (.A(D), .Y(data));
  DFFHQNx1_ASAP7_75t_R s1 (.CLK(gclk), .D(data), .QN(s1_q));
  INVx1_ASAP7_75t_R c1_1 (.A(s1_q), .Y(n1_1));
  DFFHQNx1_ASAP7_75t_R s2 (.CLK(gclk), .D(n1_1), .QN(s2_q));
  INVx1_ASAP7_75t_R c2_1 (.A(s2_q), .Y(n2_1));
  NAND2xp5_ASAP7_75t_R c2_2 (.A(n2_1), .B(P), .Y(n2_2));
  DFFHQNx1_ASAP7_75t_R s3 (.CLK(gclk), .D(n2_2), .QN(s3_q));
  INVx1_ASAP7_75t_R c4_1 (.A(s3_q), .Y(n4_1));
  NAND2xp5_ASAP7_75t_R c4_2 (.A(n4_1), .B(P), .Y(n4_2));
  BUFx2_ASAP7_75t_R c4_3 (.A(n4_2), .Y(n4_3));
  INVx1_ASAP7_75t_R c4_4 (.A(n4_3), .Y(n4_4));
  SDFHx1_ASAP7_75t_R sc (.CLK(gclk), .D(n4_4), .SE(SE), .SI(SI), .QN(sc_q));
  INVx1_ASAP7_75t_R c8_1 (.A(sc_q), .Y(n8_1));
  NAND2xp5_ASAP7_75t_R c8_2 (.A(n8_1), .B(P), .Y(n8_2));
  BUFx2_ASAP7_75t_R c8_3 (.A(n8_2), .Y(n8_3));
  INVx1_ASAP7_75t_R c8_4 (.A(n8_3), .Y(n8_4));
  NAND2xp5_ASAP7_75t_R c8_5 (.A(n8_4), .B(P), .Y(n8_5));
  BUFx2_ASAP7_75t_R c8_6 (.A(n8_5), .Y(n8_6));
  INVx1_ASAP7_75t_R c8_7 (.A(n8_6), .Y(n8_7));
  NAND2xp5_ASAP7_75t_R c8_8 (.A(n8_7), .B(P), .Y(n8_8));
  DFFLQNx2_ASAP7_75t_R f (.CLK(gclk), .D(n8_8), .QN(f_q));
  INVx1_ASAP7_75t_R c12_1 (.A(f_q), .Y(n12_1));
  NAND2xp5_ASAP7_75t_R c12_2 (.A(n12_1), .B(P), .Y(n12_2));
  BUFx2_ASAP7_75t_R c12_3 (.A(n12_2), .Y(n12_3));
  INVx1_ASAP7_75t_R c12_4 (.A(n12_3), .Y(n12_4));
  NAND2xp5_ASAP7_75t_R c12_5 (.A(n12_4), .B(P), .Y(n12_5));
  BUFx2_ASAP7_75t_R c12_6 (.A(n12_5), .Y(n12_6));
  INVx1_ASAP7_75t_R c12_7 (.A(n12_6), .Y(n12_7));
  NAND2xp5_ASAP7_75t_R c12_8 (.A(n12_7), .B(P), .Y(n12_8));
  BUFx2_ASAP7_75t_R c12_9 (.A(n12_8), .Y(n12_9));
  INVx1_ASAP7_75t_R c12_10 (.A(n12_9), .Y(n12_10));
  NAND2xp5_ASAP7_75t_R c12_11 (.A(n12_10), .B(P), .Y(n12_11));
  BUFx2_ASAP7_75t_R c12_12 (.A(n12_11), .Y(n12_12));
  DHLx1_ASAP7_75t_R lh (.CLK(gclk), .D(n12_12), .Q(lh_q));
  DLLx1_ASAP7_75t_R ll (.CLK(gclk), .D(lh_q), .Q(ll_q));

  // ungated registers
  DFFHQNx1_ASAP7_75t_R u1 (.CLK(uclk), .D(ll_q), .QN(u1_q));
  SDFHx1_ASAP7_75t_R u2 (.CLK(uclk), .D(u1_q), .SE(SE), .SI(SI), .QN(u2_q));
  DFFLQNx2_ASAP7_75t_R u3 (.CLK(uclk), .D(u2_q), .QN(u3_q));
  DHLx1_ASAP7_75t_R u4 (.CLK(uclk), .D(u3_q), .Q(u4_q));
  DLLx1_ASAP7_75t_R u5 (.CLK(uclk), .D(u4_q), .Q(Q));

  // ungated chains
  INVx1_ASAP7_75t_R cu6_1 (.A(u1_q), .Y(nu6_1));
  NAND2xp5_ASAP7_75t_R cu6_2 (.A(nu6_1), .B(P), .Y(nu6_2));
  DFFHQNx1_ASAP7_75t_R u6 (.CLK(uclk), .D(nu6_2), .QN(u6_q));
  INVx1_ASAP7_75t_R cu7_1 (.A(u6_q), .Y(nu7_1));
  NAND2xp5_ASAP7_75t_R cu7_2 (.A(nu7_1), .B(P), .Y(nu7_2));
  BUFx2_ASAP7_75t_R cu7_3 (.A(nu7_2), .Y(nu7_3));
  INVx1_ASAP7_75t_R cu7_4 (.A(nu7_3), .Y(nu7_4));
  SDFHx1_ASAP7_75t_R u7 (.CLK(uclk), .D(nu7_4), .SE(SE), .SI(SI), .QN(u7_q));
  INVx1_ASAP7_75t_R cu8_1 (.A(u7_q), .Y(nu8_1));
  NAND2xp5_ASAP7_75t_R cu8_2 (.A(nu8_1), .B(P), .Y(nu8_2));
  BUFx2_ASAP7_75t_R cu8_3 (.A(nu8_2), .Y(nu8_3));
  INVx1_ASAP7_75t_R cu8_4 (.A(nu8_3), .Y(nu8_4));
  NAND2xp5_ASAP7_75t_R cu8_5 (.A(nu8_4), .B(P), .Y(nu8_5));
  BUFx2_ASAP7_75t_R cu8_6 (.A(nu8_5), .Y(nu8_6));
  INVx1_ASAP7_75t_R cu8_7 (.A(nu8_6), .Y(nu8_7));
  NAND2xp5_ASAP7_75t_R cu8_8 (.A(nu8_7), .B(P), .Y(nu8_8));
  DFFLQNx2_ASAP7_75t_R u8 (.CLK(uclk), .D(nu8_8), .QN(u8_q));
  INVx1_ASAP7_75t_R cu9_1 (.A(u8_q), .Y(nu9_1));
  NAND2xp5_ASAP7_75t_R cu9_2 (.A(nu9_1), .B(P), .Y(nu9_2));
  DHLx1_ASAP7_75t_R u9 (.CLK(uclk), .D(nu9_2), .Q(u9_q));
  INVx1_ASAP7_75t_R cu10_1 (.A(u9_q), .Y(nu10_1));
  NAND2xp5_ASAP7_75t_R cu10_2 (.A(nu10_1), .B(P), .Y(nu10_2));
  DLLx1_ASAP7_75t_R u10 (.CLK(uclk), .D(nu10_2), .Q(u10_q));
  INVx1_ASAP7_75t_R cu11_1 (.A(u10_q), .Y(nu11_1));
  NAND2xp5_ASAP7_75t_R cu11_2 (.A(nu11_1), .B(P), .Y(nu11_2));
  DFFHQNx1_ASAP7_75t_R u11 (.CLK(uclk), .D(nu11_2), .QN(u11_q));
endmodule
