// Clock slice with its port list cut short.
module picsel_slice (
  input  wire CLK0,
  input  wire CLK1
  output wire [15:0] COUNT

  picsel_mux2i_1 clock_mux (.A0(CLK0), .A1(CLK1), .S(1'b0), .Y(COUNT[0]));
endmodule
