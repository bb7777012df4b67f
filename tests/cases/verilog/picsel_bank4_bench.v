// Self-checking bench for the bank's structural model.
`timescale 1ns/10ps
module bench;

  localparam real HALF0 = 1.25;          // CLK0 at 2.5 ns
  localparam real HALF1 = 2.05;          // CLK1 at 4.1 ns
  localparam real LAG = 0.6;             // GCLK behind its clock, past the switch's and the gate's delays
  // A channel takes up to three cycles of its new clock to switch and two more
  // for its enable, so eight cycles of the slower clock cover both.
  localparam real SETTLE = 16 * HALF1;

  reg CLK0, CLK1;
  reg [3:0] S, EN, RESET_B;
  wire [3:0] GCLK;
  integer checks, errors;
  reg [8*80-1:0] detail;

  picsel_bank4 dut (.CLK0(CLK0), .CLK1(CLK1), .S(S), .EN(EN), .RESET_B(RESET_B), .GCLK(GCLK));

  // The switched clocks by their schematic names
  wire [3:0] switched = {dut.SWCLK3, dut.SWCLK2, dut.SWCLK1, dut.SWCLK0};

  // CLOCKS
  // CLK1 starts 0.33 ns late, so no edge of it meets one of CLK0, and the
  // middles of their phases never meet either.
  `include "two_clocks.vh"

  // PULSE MONITOR
  // Every GCLK pulse must be one whole high phase of CLK0 or of CLK1, and a
  // channel in quiet must not pulse at all.
  reg watching;
  reg [3:0] quiet;

  genvar channel;
  generate
    for (channel = 0; channel < 4; channel = channel + 1) begin : monitor
      real start, start0, start1;
      reg high;

      initial high = 1'b0;

      always @(GCLK[channel])
        if (watching)
          case (GCLK[channel])
            1'b1: begin
              high = 1'b1;
              start = $realtime;
              start0 = rise0;
              start1 = rise1;
              $sformat(detail, "GCLK[%0d] rose with EN[%0d] low", channel, channel);
              judge(!quiet[channel], "GCLK stays low while EN is low");
            end
            1'b0: if (high) begin
              high = 1'b0;
              $sformat(detail, "GCLK[%0d] pulse from %t is no high phase of either clock", channel, start);
              judge(start - start0 <= LAG && rise0 == start0 && fall0 > start0 && $realtime - fall0 <= LAG ||
                    start - start1 <= LAG && rise1 == start1 && fall1 > start1 && $realtime - fall1 <= LAG,
                    "GCLK pulse is one clock's whole pulse");
            end
            default: begin
              $sformat(detail, "GCLK[%0d] is %b", channel, GCLK[channel]);
              judge(1'b0, "GCLK is known");
            end
          endcase
    end
  endgenerate

  // SAMPLING
  // In the middle of each phase of one clock, every judged channel on that
  // clock must show it on its switched clock, and on GCLK while enabled. A
  // channel held in reset shows 0 on both.
  reg [3:0] judged;

  task automatic sample(input which, input integer cycles, input [8*56-1:0] label);
    integer phase, k;
    reg level;
    begin
      for (phase = 0; phase < 2 * cycles; phase = phase + 1) begin
        if (which) @(CLK1) #(HALF1 / 2); else @(CLK0) #(HALF0 / 2);
        level = which ? CLK1 : CLK0;
        for (k = 0; k < 4; k = k + 1)
          if (judged[k] && S[k] == which) begin
            $sformat(detail, "SWCLK%0d is %b and GCLK[%0d] is %b with CLK%0d = %b, EN = %b, RESET_B = %b",
                     k, switched[k], k, GCLK[k], which, level, EN, RESET_B);
            judge(switched[k] === (level & RESET_B[k]) && GCLK[k] === (level & RESET_B[k] & EN[k]), label);
          end
      end
    end
  endtask

  // Cycles of CLK1, and twice as many of CLK0 while it runs
  task settled(input integer cycles, input [8*56-1:0] label);
    if (run0)
      fork
        sample(1'b0, 2 * cycles, label);
        sample(1'b1, cycles, label);
      join
    else
      sample(1'b1, cycles, label);
  endtask

  // S and EN move now, and the bank is judged once it has settled. A channel
  // leaves quiet as soon as its EN rises and enters it only once settled.
  task change(input [3:0] select, input [3:0] enable, input [8*56-1:0] label);
    begin
      quiet = quiet & ~enable;
      S = select;
      EN = enable;
      #(SETTLE);
      quiet = ~EN;
      settled(3, label);
    end
  endtask

  // Enables of the steps below, step 0 in the lowest four bits
  localparam [31:0] ENABLES = 32'h3C5A60F9;
  integer step;

  initial begin
    $timeformat(-9, 2, " ns", 0);
    checks = 0;
    errors = 0;
    watching = 1'b0;
    judged = 4'b1111;

    // RESET
    // Channel k of 0 to 3 runs on CLK0, CLK1, CLK0 and CLK1, enabled in the
    // middle two.
    S = 4'b1010;
    EN = 4'b0110;
    RESET_B = 4'b0000;
    quiet = ~EN;
    #(LAG);
    watching = 1'b1;
    settled(2, "RESET_B low holds every output low");
    RESET_B = 4'b1111;
    #(SETTLE);
    settled(3, "GCLK follows the selected clock after reset");

    // ENABLES AND SELECTIONS
    change(4'b1010, 4'b1001, "GCLK follows the new enables");
    change(4'b0101, 4'b1001, "GCLK follows the newly selected clocks");
    change(4'b0101, 4'b0110, "GCLK follows the enables on the new clocks");

    // Each change lands at another phase of both clocks, and every other one
    // moves S as well.
    for (step = 0; step < 8; step = step + 1) begin
      @(posedge CLK0) #(0.17 + 0.29 * step);
      change(step % 2 ? S : ~S, ENABLES[4 * step +: 4], "GCLK follows changes at any phase");
    end

    // RESET OF ONE CHANNEL
    // Channel 0 is reset in a low phase of its clock while the others run.
    change(4'b0101, 4'b1111, "every channel enabled");
    @(negedge CLK1) #(HALF1 / 2);
    RESET_B[0] = 1'b0;
    settled(3, "RESET_B[0] holds channel 0 alone low");
    @(negedge CLK1) #(HALF1 / 2);
    judged[0] = 1'b0;
    RESET_B[0] = 1'b1;
    settled(6, "other channels run on while channel 0 starts");
    judged[0] = 1'b1;
    settled(3, "channel 0 runs again after its reset");

    // STOPPED CLOCK
    // Channel 3 is moved off CLK0 after CLK0 stops, which only its RESET_B
    // completes. Channels 0 and 2 stay on CLK1 and run throughout, while
    // channel 1 stops with CLK0.
    change(4'b0101, 4'b1111, "every channel enabled again");
    @(negedge CLK0) run0 = 1'b0;
    judged[3] = 1'b0;
    S[3] = 1'b1;
    settled(3, "channels on CLK1 run while CLK0 is stopped");
    $sformat(detail, "SWCLK3 is %b and GCLK[3] is %b", switched[3], GCLK[3]);
    judge(switched[3] === 1'b0 && GCLK[3] === 1'b0, "channel 3 waits for the stopped CLK0");
    @(negedge CLK1) #(HALF1 / 2);
    RESET_B[3] = 1'b0;
    #(HALF1);
    RESET_B[3] = 1'b1;
    settled(6, "channels on CLK1 run while channel 3 starts");
    judged[3] = 1'b1;
    settled(3, "RESET_B[3] hands channel 3 over from a stopped CLK0");
    run0 = 1'b1;
    change(4'b1010, 4'b1111, "every channel runs once CLK0 restarts");

    $display("checks %0d errors %0d", checks, errors);
    $finish;
  end

endmodule
