// Self-checking bench for the clock switch model.
`timescale 1ns/10ps
module bench;

  localparam real HALF0 = 1.25;          // CLK0 at 2.5 ns
  localparam real HALF1 = 2.05;          // CLK1 at 4.1 ns
  localparam real LAG = 0.2;             // Y behind its clock, well past any specify delay
  // The old clock's last pulse ends within one of its periods of an S change and
  // its settling latch clears half a period later. The new path then takes up to
  // a period of its clock to turn on, and its first pulse starts a low phase on.
  localparam real HANDOVER = 3 * HALF0 + 3 * HALF1;

  reg CLK0, CLK1, S, RESET_B;
  wire Y;
  integer checks, errors;
  reg [8*80-1:0] detail;

  picsel_clksw_1 dut (.Y(Y), .CLK0(CLK0), .CLK1(CLK1), .S(S), .RESET_B(RESET_B));

  // CLOCKS
  // Each edge time is taken before the edge, so the pulse monitor never reads a
  // stale one. CLK1 starts 0.33 ns late, so no edge of it meets one of CLK0.
  `include "two_clocks.vh"

  task expect_y(input expected, input [8*48-1:0] label);
    begin
      $sformat(detail, "Y is %b, not %b", Y, expected);
      judge(Y === expected, label);
    end
  endtask

  // PULSE MONITOR
  // Every Y pulse must be one whole high phase of CLK0 or of CLK1, Y must move to
  // a clock only once S selects it, and it must rest low between the clocks for a
  // low phase of each, the old one's for its settling latch.
  reg watching, high;
  integer clock, last, passed0, passed1;     // last: clock of the last pulse, -1 for none
  real start, start0, start1, last_end, moved;

  task pulse_ended;
    begin
      clock = -1;
      if (start - start0 <= LAG && rise0 == start0 && fall0 > start0 && $realtime - fall0 <= LAG)
        clock = 0;
      if (start - start1 <= LAG && rise1 == start1 && fall1 > start1 && $realtime - fall1 <= LAG)
        clock = 1;
      $sformat(detail, "Y pulse from %t is no high phase of either clock", start);
      judge(clock >= 0, "Y pulse is one clock's whole pulse");

      if (clock >= 0) begin
        if (start > moved && clock == 0) passed0 = passed0 + 1;
        if (start > moved && clock == 1) passed1 = passed1 + 1;
        if (clock != last) begin
          $sformat(detail, "CLK%0d pulse from %t while S = %b", clock, start, S);
          judge(clock == S, "Y moves only to the selected clock");
        end
        if (last >= 0 && clock != last) begin
          $sformat(detail, "Y low for %.2f ns between CLK%0d and CLK%0d", start - last_end, last, clock);
          judge(start - last_end >= HALF0 + HALF1 - LAG, "Y rests a low phase of each clock");
        end
        last = clock;
        last_end = $realtime;
      end
    end
  endtask

  always @(Y)
    if (watching)
      case (Y)
        1'b1: begin
          high = 1'b1;
          start = $realtime;
          start0 = rise0;
          start1 = rise1;
        end
        1'b0: if (high) begin
          high = 1'b0;
          pulse_ended;
        end
        default: begin
          $sformat(detail, "Y is %b", Y);
          judge(1'b0, "Y is known");
        end
      endcase

  task watch;
    begin
      high = 1'b0;
      last = -1;
      watching = 1'b1;
    end
  endtask

  // Y sampled in the middle of each phase of the chosen clock
  task follow(input which, input integer cycles, input [8*48-1:0] label);
    integer cycle;
    begin
      for (cycle = 0; cycle < cycles; cycle = cycle + 1)
        if (which) begin
          @(posedge CLK1) #(HALF1 / 2) expect_y(1'b1, label);
          @(negedge CLK1) #(HALF1 / 2) expect_y(1'b0, label);
        end else begin
          @(posedge CLK0) #(HALF0 / 2) expect_y(1'b1, label);
          @(negedge CLK0) #(HALF0 / 2) expect_y(1'b0, label);
        end
    end
  endtask

  task held_low(input integer cycles, input [8*48-1:0] label);
    begin
      repeat (cycles) begin
        @(posedge CLK0) #(HALF0 / 2) expect_y(1'b0, label);
        @(posedge CLK1) #(HALF1 / 2) expect_y(1'b0, label);
      end
    end
  endtask

  // S moves now, with the old clock at level. The old path then passes one more
  // pulse if that clock is low, and none if it is high.
  task move(input select, input level);
    begin
      moved = $realtime;
      passed0 = 0;
      passed1 = 0;
      S = select;
      #(HANDOVER + LAG);
      if (select) begin
        follow(1'b1, 3, "Y follows CLK1 after S rises");
        $sformat(detail, "CLK0 passed %0d pulses after S rose with CLK0 = %b", passed0, level);
        judge(passed0 == !level, "CLK0 stops after the pulse that samples S");
      end else begin
        follow(1'b0, 3, "Y follows CLK0 after S falls");
        $sformat(detail, "CLK1 passed %0d pulses after S fell with CLK1 = %b", passed1, level);
        judge(passed1 == !level, "CLK1 stops after the pulse that samples S");
      end
    end
  endtask

  // S moves in the middle of a high (level 1) or low phase of the old clock
  task handover(input select, input level);
    begin
      if (select) begin
        if (level) @(posedge CLK0); else @(negedge CLK0);
        #(HALF0 / 2);
      end else begin
        if (level) @(posedge CLK1); else @(negedge CLK1);
        #(HALF1 / 2);
      end
      move(select, level);
    end
  endtask

  // Wait for an edge of the old clock (a rise if rising) that comes between early
  // and late ns before a fall of the new one.
  task align(input select, input rising, input real early, input real late);
    real ahead;
    integer tries;
    begin
      ahead = -1.0;
      for (tries = 0; tries < 200 && (ahead < early || ahead > late); tries = tries + 1)
        if (select) begin
          if (rising) @(posedge CLK0); else @(negedge CLK0);
          ahead = (CLK1 ? rise1 + HALF1 : fall1 + 2 * HALF1) - $realtime;
        end else begin
          if (rising) @(posedge CLK1); else @(negedge CLK1);
          ahead = (CLK0 ? rise0 + HALF0 : fall0 + 2 * HALF0) - $realtime;
        end
      $sformat(detail, "no old clock edge %.2f to %.2f ns before a new clock fall", early, late);
      judge(ahead >= early && ahead <= late, "bench finds the phase");
    end
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    checks = 0;
    errors = 0;
    watching = 1'b0;
    moved = 0.0;

    // POWER-UP
    S = 1'b0; RESET_B = 1'b0;
    held_low(2, "RESET_B low forces Y low");
    RESET_B = 1'b1;
    watch;
    #(4 * HALF0);
    follow(1'b0, 3, "Y follows CLK0 after reset");

    // HANDOVERS
    // The two clocks drift through each other, so each handover meets them in
    // another phase.
    repeat (3) begin
      handover(1'b1, 1'b0);
      handover(1'b0, 1'b0);
      handover(1'b1, 1'b1);
      handover(1'b0, 1'b1);
    end

    // WORST PHASES
    // S moves while the new clock is high and about to fall. In the first pair the
    // old clock's last pulse ends just before that fall, so only the settling latch
    // keeps the new path off until the next one. In the second S moves just after a
    // fall of the old clock, so a new path that did not wait for the old one would
    // start before the old one's last pulse ends.
    align(1'b1, 1'b1, HALF0 + 0.2, HALF0 + 0.8);
    #(HALF0 / 2) move(1'b1, 1'b1);
    align(1'b0, 1'b1, HALF1 + 0.2, HALF1 + 0.8);
    #(HALF1 / 2) move(1'b0, 1'b1);
    align(1'b1, 1'b0, 0.3, 0.4);
    #0.25 move(1'b1, 1'b0);
    align(1'b0, 1'b0, 0.3, 0.4);
    #0.25 move(1'b0, 1'b0);

    // RESET WHILE RUNNING
    @(posedge CLK0) #(HALF0 / 2);
    watching = 1'b0;
    RESET_B = 1'b0;
    #(LAG) expect_y(1'b0, "RESET_B low forces Y low");
    held_low(2, "RESET_B low forces Y low");
    RESET_B = 1'b1;
    watch;
    #(4 * HALF0);
    follow(1'b0, 3, "Y follows CLK0 after reset");

    // STOPPED CLOCK
    // A stopped CLK0 keeps path 0 on, so only RESET_B hands the switch to CLK1.
    @(negedge CLK0) run0 = 1'b0;
    #(2 * HALF1);
    S = 1'b1;
    repeat (3) @(posedge CLK1) #(HALF1 / 2) expect_y(1'b0, "Y stays low while CLK0 is stopped");
    watching = 1'b0;
    RESET_B = 1'b0;
    #(HALF1);
    RESET_B = 1'b1;
    watch;
    #(4 * HALF1);
    follow(1'b1, 3, "RESET_B hands over from a stopped CLK0");
    run0 = 1'b1;
    handover(1'b0, 1'b1);

    $display("checks %0d errors %0d", checks, errors);
    $finish;
  end

endmodule
