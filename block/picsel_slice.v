// Clock slice: CLK0 or CLK1 switched glitch-free, the enable synchronised, the clock gated and counted.
module picsel_slice (
  input  wire        CLK0,
  input  wire        CLK1,
  input  wire        SEL,
  input  wire        EN,
  input  wire        RESET_B,
  output wire [15:0] COUNT,
  output wire [3:0]  MUX_COUNT,
  output wire        CPL_Q,
  output wire        CPL_Q_N
);

  wire clock, clock_n, reset_early, reset_n, enable_low, enable, gated_clock;
  wire mux_clock_n, mux_clock;
  wire data0_n, data1_n, select_n, mux_data, mux_data_n;
  reg [15:0] count;
  reg [3:0] mux_count;

  // CLOCK SWITCH
  // RESET_B must be held low at power-up, because the switch's synchronisers start unknown.
  picsel_clksw_1 clock_switch (.CLK0(CLK0), .CLK1(CLK1), .S(SEL), .RESET_B(RESET_B), .Y(clock));

  // RESET SYNCHRONISER
  // The enable synchroniser leaves reset at a falling edge of the switched clock, half a period
  // away from enable_master's closing edge.
  sg13g2_inv_1 reset_clock (.A(clock), .Y(clock_n));
  sg13g2_dfrbpq_1 reset_first (.CLK(clock_n), .D(1'b1), .RESET_B(RESET_B), .Q(reset_early));
  sg13g2_dfrbpq_1 reset_second (.CLK(clock_n), .D(reset_early), .RESET_B(RESET_B), .Q(reset_n));

  // ENABLE SYNCHRONISER
  picsel_latn_1 enable_master (.D(EN), .GATE_N(clock), .RESET_B(reset_n), .Q(enable_low));
  picsel_latp_1 enable_slave (.D(enable_low), .GATE(clock), .RESET_B(reset_n), .Q(enable));

  // CLOCK GATE
  picsel_icg_1 clock_gate (.CLK(clock), .GATE(enable), .GCLK(gated_clock));

  // COUNTER
  always @(posedge gated_clock or negedge RESET_B)
    if (!RESET_B)
      count <= 16'd0;
    else
      count <= count + 16'd1;

  assign COUNT = count;

  // DUAL-RAIL MUX
  // Every input of data_mux must carry its complement and switch with it. Each complement comes
  // from its own kit inverter on the true bit, instanced by name so that synthesis keeps it, and
  // the two rails of a pair then differ by one inverter delay, never by the counter's logic.
  sg13g2_inv_1 data0_invert (.A(count[0]), .Y(data0_n));
  sg13g2_inv_1 data1_invert (.A(count[1]), .Y(data1_n));
  sg13g2_inv_1 select_invert (.A(count[2]), .Y(select_n));

  picsel_cplmux2_1 data_mux (.A0(count[0]), .A0_N(data0_n), .A1(count[1]), .A1_N(data1_n),
                             .S(count[2]), .S_N(select_n), .X(mux_data), .X_N(mux_data_n));

  sg13g2_dfrbpq_1 mux_capture (.CLK(gated_clock), .D(mux_data), .RESET_B(RESET_B), .Q(CPL_Q));
  sg13g2_dfrbpq_1 mux_capture_n (.CLK(gated_clock), .D(mux_data_n), .RESET_B(RESET_B), .Q(CPL_Q_N));

  // MUX CLOCK
  // picsel_mux2i_1 is kept so that the routed rows hold every library cell. It can glitch while
  // SEL changes, so its clock drives only this small counter and never the gated slice.
  picsel_mux2i_1 clock_mux (.A0(CLK0), .A1(CLK1), .S(SEL), .Y(mux_clock_n));
  sg13g2_inv_2 clock_restore (.A(mux_clock_n), .Y(mux_clock));

  always @(posedge mux_clock or negedge RESET_B)
    if (!RESET_B)
      mux_count <= 4'd0;
    else
      mux_count <= mux_count + 4'd1;

  assign MUX_COUNT = mux_count;

endmodule
