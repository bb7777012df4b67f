// CLK0 and CLK1 with the times of their last edges, and the judge that counts checks and errors.
reg run0;
real rise0, fall0, rise1, fall1;

initial begin
  rise0 = -100.0; fall0 = -100.0; rise1 = -100.0; fall1 = -100.0;
  run0 = 1'b1;
  CLK0 = 1'b0;
  CLK1 = 1'b0;
end

always begin
  #(HALF0);
  if (CLK0) begin
    fall0 = $realtime;
    CLK0 = 1'b0;
  end else if (run0) begin
    rise0 = $realtime;
    CLK0 = 1'b1;
  end
end

initial begin
  #0.33;
  forever begin
    #(HALF1);
    if (CLK1) fall1 = $realtime;
    else rise1 = $realtime;
    CLK1 = ~CLK1;
  end
end

task judge(input ok, input [8*56-1:0] label);
  begin
    checks = checks + 1;
    if (!ok) begin
      errors = errors + 1;
      $display("error at %t: %0s: %0s", $realtime, label, detail);
    end
  end
endtask
