// Clock slice: CLK0 or CLK1 selected, the enable synchronised, the clock gated and counted.
module picsel_slice (
  input  wire        CLK0,
  input  wire        CLK1,
  input  wire        SEL,
  input  wire        EN,
  input  wire        RESET_B,
  output wire [15:0] COUNT
);

  wire clock_n, clock, enable_low, enable, gated_clock;
  reg [15:0] count;

  // CLOCK SELECT
  // picsel_mux2i_1 inverts, and the kit inverter restores the polarity.
  picsel_mux2i_1 clock_mux (.A0(CLK0), .A1(CLK1), .S(SEL), .Y(clock_n));
  sg13g2_inv_2 clock_restore (.A(clock_n), .Y(clock));

  // ENABLE SYNCHRONISER
  picsel_latn_1 enable_master (.D(EN), .GATE_N(clock), .RESET_B(RESET_B), .Q(enable_low));
  picsel_latp_1 enable_slave (.D(enable_low), .GATE(clock), .RESET_B(RESET_B), .Q(enable));

  // CLOCK GATE
  picsel_icg_1 clock_gate (.CLK(clock), .GATE(enable), .GCLK(gated_clock));

  // COUNTER
  always @(posedge gated_clock or negedge RESET_B)
    if (!RESET_B)
      count <= 16'd0;
    else
      count <= count + 16'd1;

  assign COUNT = count;

endmodule
