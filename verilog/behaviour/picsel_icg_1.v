// Integrated clock gate whose enable latch is open while CLK is low.
`timescale 1ns/10ps
`celldefine
module picsel_icg_1 (GCLK, CLK, GATE);

  output GCLK;
  input CLK, GATE;

  wire clock, enable;
  reg state;

  // INPUT BUFFERS
  // A floating input reads as x from here on.
  buf (clock, CLK);
  buf (enable, GATE);

  // ENABLE LATCH
  // An unknown CLK keeps the state only where GATE agrees with it.
  always @(clock or enable) begin
    if (clock === 1'b0)
      state = enable;
    else if (clock !== 1'b1 && state !== enable)
      state = 1'bx;
  end

  // GATING
  // A low CLK holds GCLK low even while the latched enable is unknown.
  and (GCLK, clock, state);

endmodule
`endcelldefine
