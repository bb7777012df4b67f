// Self-checking bench for the clock gate model.
`timescale 1ns/10ps
module bench;

  reg CLK, GATE;
  wire GCLK;
  integer checks, errors, pulses;

  picsel_icg_1 dut (.GCLK(GCLK), .CLK(CLK), .GATE(GATE));

  initial pulses = 0;
  always @(posedge GCLK)
    if (GCLK === 1'b1)
      pulses = pulses + 1;

  // Each step waits 2 ns, well past any specify delay, before it looks at GCLK.
  task check(input expected, input [8*48-1:0] label);
    begin
      #2;
      checks = checks + 1;
      if (GCLK !== expected) begin
        errors = errors + 1;
        $display("error at %0t: %0s: GCLK is %b, not %b", $time, label, GCLK, expected);
      end
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    checks = 0;
    errors = 0;

    // POWER-UP
    CLK = 1'b1; GATE = 1'b0;
    check(1'bx, "CLK high at power-up");
    CLK = 1'b0;      check(1'b0, "CLK low latches GATE = 0");

    // ENABLED AND DISABLED CYCLES
    GATE = 1'b1;     check(1'b0, "GATE rise while CLK low");
    CLK = 1'b1;      check(1'b1, "enabled cycle passes CLK");
    CLK = 1'b0;      check(1'b0, "enabled cycle ends");
    CLK = 1'b1;      check(1'b1, "second enabled cycle");
    GATE = 1'b0;     check(1'b1, "GATE fall while CLK high keeps the pulse");
    CLK = 1'b0;      check(1'b0, "pulse ends with CLK");
    CLK = 1'b1;      check(1'b0, "disabled cycle stays low");
    GATE = 1'b1;     check(1'b0, "GATE rise while CLK high is held off");
    GATE = 1'b0;     check(1'b0, "GATE pulse while CLK high is held off");
    GATE = 1'b1;     check(1'b0, "GATE rise again while CLK high");
    CLK = 1'b0;      check(1'b0, "CLK low latches GATE = 1");
    CLK = 1'b1;      check(1'b1, "enabled cycle after the held-off GATE");
    CLK = 1'b0;      check(1'b0, "enabled cycle ends again");
    GATE = 1'b0;     check(1'b0, "GATE fall while CLK low");
    GATE = 1'b1;     check(1'b0, "GATE pulse while CLK low");
    GATE = 1'b0;     check(1'b0, "GATE pulse while CLK low ends");
    CLK = 1'b1;      check(1'b0, "GATE pulse while CLK low is not kept");
    CLK = 1'b0;      check(1'b0, "disabled cycle ends");

    // UNKNOWN INPUTS
    CLK = 1'bx;      check(1'b0, "unknown CLK with the gate disabled");
    CLK = 1'b0;      GATE = 1'b1;
    CLK = 1'bx;      check(1'bx, "unknown CLK with the gate enabled");
    CLK = 1'b0;      check(1'b0, "CLK low after the unknown CLK");
    GATE = 1'bx;     check(1'b0, "unknown GATE while CLK low");
    CLK = 1'b1;      check(1'bx, "unknown GATE latched into the cycle");
    CLK = 1'b0;      GATE = 1'b1;
    check(1'b0, "CLK low latches GATE = 1 again");
    CLK = 1'b1;      check(1'b1, "enabled cycle after the unknown GATE");
    CLK = 1'b0;      check(1'b0, "last cycle ends");

    // Only rises to a known 1 count, so the unknown cycles above add none.
    checks = checks + 1;
    if (pulses !== 4) begin
      errors = errors + 1;
      $display("error: GCLK rose %0d times, not 4", pulses);
    end

    $display("checks %0d errors %0d", checks, errors);
    $finish;
  end

endmodule
