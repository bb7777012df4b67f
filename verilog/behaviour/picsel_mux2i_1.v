// Inverting 2:1 multiplexer for clock paths.
`timescale 1ns/10ps
`celldefine
module picsel_mux2i_1 (Y, A0, A1, S);

  output Y;
  input A0, A1, S;

  // An unknown S still gives a known Y when A0 and A1 agree, as in the cell.
  assign Y = ~(S ? A1 : A0);

endmodule
`endcelldefine
