// Self-checking bench for the dual-rail multiplexer model.
`timescale 1ns/10ps
module bench;

  reg A0, A0_N, A1, A1_N, S, S_N;
  wire X, X_N;
  integer checks, errors, vector;

  picsel_cplmux2_1 dut (.X(X), .X_N(X_N), .A0(A0), .A0_N(A0_N), .A1(A1), .A1_N(A1_N), .S(S), .S_N(S_N));

  // Each step waits 2 ns, well past any specify delay, before it looks at X and X_N.
  task check(input expected, input [8*48-1:0] label);
    begin
      #2;
      checks = checks + 1;
      if (X !== expected || X_N !== (expected === 1'bx ? 1'bx : ~expected)) begin
        errors = errors + 1;
        $display("error at %0t: %0s: X is %b and X_N %b with A0 %b A1 %b S %b", $time, label, X, X_N, A0, A1, S);
      end
    end
  endtask

  task drive(input [2:0] levels);
    begin
      {S, A1, A0} = levels;
      {S_N, A1_N, A0_N} = ~levels;
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    checks = 0;
    errors = 0;

    // LEGAL PAIRS
    for (vector = 0; vector < 8; vector = vector + 1) begin
      drive(vector);
      check(S ? A1 : A0, "legal inputs give the selected data");
    end

    // PAIRS AT ONE LEVEL
    drive(3'b001);   A0_N = 1'b1;     check(1'bx, "a pair at one level gives unknown outputs");
    drive(3'b001);   S = 1'b1;        check(1'bx, "a select pair at one level gives unknown outputs");
    drive(3'b000);   S_N = 1'b0;      check(1'bx, "a select pair low gives unknown outputs");

    // UNKNOWN INPUTS
    drive(3'b011);   S = 1'bx;        check(1'bx, "an unknown select gives unknown outputs");
    drive(3'b100);   A1 = 1'bx;       check(1'bx, "an unknown selected input gives unknown outputs");

    $display("checks %0d errors %0d", checks, errors);
    $finish;
  end

endmodule
