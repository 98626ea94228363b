module port_to_register (clk, din, en, q0, q2);
  input clk, din, en;
  output q0, q2;
  wire n0, n1, n2, n3;

  DFFHQNx1_ASAP7_75t_R r0 (.CLK(clk), .D(din), .QN(n0));
  INVx1_ASAP7_75t_R u0 (.A(n0), .Y(q0));
  NAND2xp5_ASAP7_75t_R u1 (.A(q0), .B(en), .Y(n1));
  DFFHQNx1_ASAP7_75t_R r1 (.CLK(clk), .D(n1), .QN(n2));
  BUFx2_ASAP7_75t_R u2 (.A(n2), .Y(n3));
  DFFHQNx1_ASAP7_75t_R r2 (.CLK(clk), .D(n3), .QN(q2));
endmodule
