// The detector's clock as in the transistor benches: it falls at 0.5 ns and rises at 2.5 ns, every 4 ns.
logic clk = 1'b1;
initial begin
  #0.5 clk = 1'b0;
  forever #2.0 clk = ~clk;
end

task automatic wait_rise();
  @(posedge clk);
  #0.2;
endtask

