// Four clock channels, each a switch between CLK0 and CLK1, an enable synchroniser and a clock gate.
`timescale 1ns/10ps
module picsel_bank4 (CLK0, CLK1, S, EN, RESET_B, GCLK);

  input CLK0, CLK1;
  input [3:0] S, EN, RESET_B;
  output [3:0] GCLK;

  wire SWCLK0, SWCLK1, SWCLK2, SWCLK3;   // switched clocks
  wire ENM0, ENM1, ENM2, ENM3;           // enables past the first latch
  wire ENS0, ENS1, ENS2, ENS3;           // enables past the second latch

  // CHANNEL 0
  picsel_clksw_1 xsw0 (.Y(SWCLK0), .CLK0(CLK0), .CLK1(CLK1), .S(S[0]), .RESET_B(RESET_B[0]));
  picsel_latn_1 xenm0 (.Q(ENM0), .D(EN[0]), .GATE_N(SWCLK0), .RESET_B(RESET_B[0]));
  picsel_latp_1 xens0 (.Q(ENS0), .D(ENM0), .GATE(SWCLK0), .RESET_B(RESET_B[0]));
  picsel_icg_1 xicg0 (.GCLK(GCLK[0]), .CLK(SWCLK0), .GATE(ENS0));
  picsel_decap_4 xdc0_0 ();
  picsel_decap_4 xdc0_1 ();

  // CHANNEL 1
  picsel_clksw_1 xsw1 (.Y(SWCLK1), .CLK0(CLK0), .CLK1(CLK1), .S(S[1]), .RESET_B(RESET_B[1]));
  picsel_latn_1 xenm1 (.Q(ENM1), .D(EN[1]), .GATE_N(SWCLK1), .RESET_B(RESET_B[1]));
  picsel_latp_1 xens1 (.Q(ENS1), .D(ENM1), .GATE(SWCLK1), .RESET_B(RESET_B[1]));
  picsel_icg_1 xicg1 (.GCLK(GCLK[1]), .CLK(SWCLK1), .GATE(ENS1));
  picsel_decap_4 xdc1_0 ();
  picsel_decap_4 xdc1_1 ();

  // CHANNEL 2
  picsel_clksw_1 xsw2 (.Y(SWCLK2), .CLK0(CLK0), .CLK1(CLK1), .S(S[2]), .RESET_B(RESET_B[2]));
  picsel_latn_1 xenm2 (.Q(ENM2), .D(EN[2]), .GATE_N(SWCLK2), .RESET_B(RESET_B[2]));
  picsel_latp_1 xens2 (.Q(ENS2), .D(ENM2), .GATE(SWCLK2), .RESET_B(RESET_B[2]));
  picsel_icg_1 xicg2 (.GCLK(GCLK[2]), .CLK(SWCLK2), .GATE(ENS2));
  picsel_decap_4 xdc2_0 ();
  picsel_decap_4 xdc2_1 ();

  // CHANNEL 3
  picsel_clksw_1 xsw3 (.Y(SWCLK3), .CLK0(CLK0), .CLK1(CLK1), .S(S[3]), .RESET_B(RESET_B[3]));
  picsel_latn_1 xenm3 (.Q(ENM3), .D(EN[3]), .GATE_N(SWCLK3), .RESET_B(RESET_B[3]));
  picsel_latp_1 xens3 (.Q(ENS3), .D(ENM3), .GATE(SWCLK3), .RESET_B(RESET_B[3]));
  picsel_icg_1 xicg3 (.GCLK(GCLK[3]), .CLK(SWCLK3), .GATE(ENS3));
  picsel_decap_4 xdc3_0 ();
  picsel_decap_4 xdc3_1 ();

endmodule
