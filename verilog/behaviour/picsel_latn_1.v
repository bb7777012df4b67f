// Negative-level D latch with active-low reset.
`timescale 1ns/10ps
`celldefine
module picsel_latn_1 (Q, D, GATE_N, RESET_B);

  output Q;
  input D, GATE_N, RESET_B;

  wire data, enable_n, reset_n;
  reg state;

  // INPUT BUFFERS
  // A floating input reads as x from here on.
  buf (data, D);
  buf (enable_n, GATE_N);
  buf (reset_n, RESET_B);

  // STORAGE
  // An unknown GATE_N keeps the state only where D agrees with it, and an
  // unknown RESET_B keeps only a stored 0.
  always @(data or enable_n or reset_n) begin
    if (enable_n === 1'b0)
      state = data;
    else if (enable_n !== 1'b1 && state !== data)
      state = 1'bx;

    if (reset_n === 1'b0)
      state = 1'b0;
    else if (reset_n !== 1'b1 && state !== 1'b0)
      state = 1'bx;
  end

  buf (Q, state);

endmodule
`endcelldefine
