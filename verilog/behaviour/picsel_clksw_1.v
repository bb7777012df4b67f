// Glitch-free clock switch: Y follows CLK0 while S = 0 and CLK1 while S = 1.
`timescale 1ns/10ps
`celldefine
module picsel_clksw_1 (Y, CLK0, CLK1, S, RESET_B);

  output Y;
  input CLK0, CLK1, S, RESET_B;

  wire clock0, clock1, select, reset_n;
  wire enable0, enable1, select_b;
  reg master0, slave0, settle0, master1, slave1, settle1;

  // INPUT BUFFERS
  // A floating input reads as x from here on.
  buf (clock0, CLK0);
  buf (clock1, CLK1);
  buf (select, S);
  buf (reset_n, RESET_B);

  // LATCH
  // An unknown clock keeps the state only where the data agrees with it, and
  // an unknown RESET_B keeps only a stored 0.
  function next;
    input state, open, data, reset;
    begin
      if (open === 1'b1)
        next = data;
      else if (open !== 1'b0 && state !== data)
        next = 1'bx;
      else
        next = state;

      if (reset === 1'b0)
        next = 1'b0;
      else if (reset !== 1'b1 && next !== 1'b0)
        next = 1'bx;
    end
  endfunction

  // ENABLES
  // Each path opens only once the other path's synchroniser and settling latch
  // both hold 0.
  not (select_b, select);
  nor (enable0, select, slave1, settle1);
  nor (enable1, select_b, slave0, settle0);

  // PATH 0
  always @(clock0 or enable0 or reset_n) master0 = next(master0, clock0, enable0, reset_n);
  always @(clock0 or master0 or reset_n) slave0 = next(slave0, ~clock0, master0, reset_n);
  always @(clock0 or slave0 or reset_n) settle0 = next(settle0, clock0, slave0, reset_n);

  // PATH 1
  always @(clock1 or enable1 or reset_n) master1 = next(master1, clock1, enable1, reset_n);
  always @(clock1 or master1 or reset_n) slave1 = next(slave1, ~clock1, master1, reset_n);
  always @(clock1 or slave1 or reset_n) settle1 = next(settle1, clock1, slave1, reset_n);

  // OUTPUT
  assign Y = (clock0 & slave0) | (clock1 & slave1);

endmodule
`endcelldefine
