// Trip thresholds of the real-number model, one for each line of the cases file.
`timescale 1ns / 1ps

module tb_trip;
  `include "parameters.svh"
  `include "clock.svh"

  real vsense = 0.0;
  real vref = 0.935;
  real avdd = 1.8;
  logic [6:0] pins = 7'd0;
  logic detector_flag;

  lahtr #(.OFFSET(OFFSET), .G_N(G_N), .G_P(G_P), .X_N(X_N), .X_P(X_P), .R_N(R_N), .R_P(R_P),
          .SUPPLY_A(SUPPLY_A), .SUPPLY_B(SUPPLY_B), .MEMORY(MEMORY), .D5(D5)) dut (
      .VSENSE(vsense), .VREF(vref), .CLK(clk), .TRIM(pins[6:2]), .SPLITP(pins[1]), .SPLITN(pins[0]),
      .FLAG(detector_flag), .AVDD(avdd));

  task automatic drive(input logic [6:0] state);
    pins = state;
  endtask

  localparam int PIN_LATENCY = 0;  // rising edges from a pin word to the register, the model's pins are its register's
  `include "probe.svh"

  // CASES: index, the state before, the state, supply (V), guess (V at the comparator)
  integer file, index, earlier, state, count;
  real supply, guess, found;
  logic bracketed;
  string path;

  // The model's filter starts at the rail's first change, so the rail is set after time 0.
  initial begin
    #0.1 vsense = 1.70;
    if (!$value$plusargs("cases=%s", path)) begin
      $display("error: no +cases=FILE");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: can't open %s", path);
      $finish;
    end
    while ($fscanf(file, "%d %d %d %f %f\n", index, earlier, state, supply, guess) == 5) begin
      avdd = supply;
      threshold(earlier[6:0], state[6:0], guess, found, bracketed);
      if (bracketed) $display("trip %0d %.9e", index, found);
      else $display("error: case %0d not bracketed around %.6f V", index, guess);
      count = count + 1;
    end
    $display("done");
    $finish;
  end
endmodule
