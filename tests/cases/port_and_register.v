module port_and_register (CLK, D, P, Q);
  input CLK, D, P;
  output Q;
  wire clock, launched, joined;
  wire [18:1] chain;

  BUFx2_ASAP7_75t_R cb (.A(CLK), .Y(clock));
  DFFHQNx1_ASAP7_75t_R r1 (.CLK(clock), .D(D), .QN(launched));
  BUFx2_ASAP7_75t_R b1 (.A(launched), .Y(chain[1]));
  BUFx2_ASAP7_75t_R b2 (.A(chain[1]), .Y(chain[2]));
  BUFx2_ASAP7_75t_R b3 (.A(chain[2]), .Y(chain[3]));
  BUFx2_ASAP7_75t_R b4 (.A(chain[3]), .Y(chain[4]));
  BUFx2_ASAP7_75t_R b5 (.A(chain[4]), .Y(chain[5]));
  BUFx2_ASAP7_75t_R b6 (.A(chain[5]), .Y(chain[6]));
  BUFx2_ASAP7_75t_R b7 (.A(chain[6]), .Y(chain[7]));
  BUFx2_ASAP7_75t_R b8 (.A(chain[7]), .Y(chain[8]));
  BUFx2_ASAP7_75t_R b9 (.A(chain[8]), .Y(chain[9]));
  BUFx2_ASAP7_75t_R b10 (.A(chain[9]), .Y(chain[10]));
  BUFx2_ASAP7_75t_R b11 (.A(chain[10]), .Y(chain[11]));
  BUFx2_ASAP7_75t_R b12 (.A(chain[11]), .Y(chain[12]));
  BUFx2_ASAP7_75t_R b13 (.A(chain[12]), .Y(chain[13]));
  BUFx2_ASAP7_75t_R b14 (.A(chain[13]), .Y(chain[14]));
  BUFx2_ASAP7_75t_R b15 (.A(chain[14]), .Y(chain[15]));
  BUFx2_ASAP7_75t_R b16 (.A(chain[15]), .Y(chain[16]));
  BUFx2_ASAP7_75t_R b17 (.A(chain[16]), .Y(chain[17]));
  BUFx2_ASAP7_75t_R b18 (.A(chain[17]), .Y(chain[18]));
  NAND2xp5_ASAP7_75t_R join (.A(P), .B(chain[18]), .Y(joined));
  DFFHQNx1_ASAP7_75t_R r2 (.CLK(clock), .D(joined), .QN(Q));
endmodule
