module counter_shift (clock, enable, serial_in, count, shifted);
  input clock, enable, serial_in;
  output reg [3:0] count;
  output reg [3:0] shifted;

  always @(posedge clock) begin
    if (enable)
      count <= count + 4'd1;
    shifted <= {shifted[2:0], serial_in ^ count[3]};
  end
endmodule
