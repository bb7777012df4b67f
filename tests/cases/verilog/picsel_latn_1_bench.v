// Self-checking bench for the negative-level latch model.
`timescale 1ns/10ps
module bench;

  reg D, GATE_N, RESET_B;
  wire Q;
  integer checks, errors;

  picsel_latn_1 dut (.Q(Q), .D(D), .GATE_N(GATE_N), .RESET_B(RESET_B));

  // Each step waits 2 ns, well past any specify delay, before it looks at Q.
  task check(input expected, input [8*48-1:0] label);
    begin
      #2;
      checks = checks + 1;
      if (Q !== expected) begin
        errors = errors + 1;
        $display("error at %0t: %0s: Q is %b, not %b", $time, label, Q, expected);
      end
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    checks = 0;
    errors = 0;

    // POWER-UP
    D = 1'b0; GATE_N = 1'b1; RESET_B = 1'b1;
    check(1'bx, "closed at power-up");

    // TRANSPARENT
    GATE_N = 1'b0;   check(1'b0, "opens to D = 0");
    D = 1'b1;        check(1'b1, "follows D up");
    D = 1'b0;        check(1'b0, "follows D down");
    D = 1'b1;        check(1'b1, "follows D up again");

    // HOLDING
    GATE_N = 1'b1;   check(1'b1, "closes on 1");
    D = 1'b0;        check(1'b1, "holds 1 against D = 0");
    D = 1'b1;        check(1'b1, "holds 1 against D = 1");
    D = 1'b0;        check(1'b1, "holds 1 after D toggled");
    GATE_N = 1'b0;   check(1'b0, "reopens to D = 0");
    GATE_N = 1'b1;   check(1'b0, "closes on 0");
    D = 1'b1;        check(1'b0, "holds 0 against D = 1");

    // RESET
    GATE_N = 1'b0;   check(1'b1, "opens to D = 1");
    GATE_N = 1'b1;   check(1'b1, "closes on 1 before reset");
    RESET_B = 1'b0;  check(1'b0, "reset while closed");
    RESET_B = 1'b1;  check(1'b0, "stays 0 after reset while closed");
    GATE_N = 1'b0;   check(1'b1, "opens after reset");
    RESET_B = 1'b0;  check(1'b0, "reset while open");
    D = 1'b0;        check(1'b0, "reset holds 0 with D = 0");
    D = 1'b1;        check(1'b0, "reset holds 0 with D = 1");
    GATE_N = 1'b1;   check(1'b0, "reset holds 0 as GATE_N rises");
    GATE_N = 1'b0;   check(1'b0, "reset holds 0 as GATE_N falls");
    RESET_B = 1'b1;  check(1'b1, "follows D when reset ends while open");

    // UNKNOWN INPUTS
    GATE_N = 1'bx;   check(1'b1, "unknown GATE_N with D agreeing");
    D = 1'b0;        check(1'bx, "unknown GATE_N with D differing");
    GATE_N = 1'b0;   check(1'b0, "opens again to D = 0");
    GATE_N = 1'b1;   check(1'b0, "closes on 0 before unknown reset");
    RESET_B = 1'bx;  check(1'b0, "unknown RESET_B keeps a stored 0");
    RESET_B = 1'b1;  D = 1'b1;
    GATE_N = 1'b0;   check(1'b1, "opens to D = 1 before unknown reset");
    GATE_N = 1'b1;   check(1'b1, "closes on 1 before unknown reset");
    RESET_B = 1'bx;  check(1'bx, "unknown RESET_B spoils a stored 1");
    RESET_B = 1'b0;  check(1'b0, "reset clears the unknown state");

    $display("checks %0d errors %0d", checks, errors);
    $finish;
  end

endmodule
