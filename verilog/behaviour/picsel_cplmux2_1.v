// Dual-rail 2:1 multiplexer in complementary pass-transistor logic.
`timescale 1ns/10ps
`celldefine
module picsel_cplmux2_1 (X, X_N, A0, A0_N, A1, A1_N, S, S_N);

  output X, X_N;
  input A0, A0_N, A1, A1_N, S, S_N;

  // Every input comes with its complement. A pair at one level, or an unknown one, gives unknown outputs.
  wire pairs = (A0 ^ A0_N) & (A1 ^ A1_N) & (S ^ S_N);
  wire data = S ? A1 : A0;

  assign X = pairs ? data : 1'bx;
  assign X_N = pairs ? ~data : 1'bx;

endmodule
`endcelldefine
