// The start-up trim search around the fitted model, over offsets across the trim range.
`timescale 1ns / 1ps

module tb_cal;
  `include "parameters.svh"
  `include "clock.svh"
  parameter real SHIFT_FROM = -25.0e-3;  // V, added to the corner's offset through VREF
  parameter real SHIFT_TO   = 25.0e-3;
  parameter real SHIFT_STEP = 0.25e-3;

  real vsense = 0.0;
  real vref = 0.935;
  real avdd = 1.8;
  logic rst_n = 1'b0, cal = 1'b0, trim_sel = 1'b1;
  logic [4:0] trim_pins = 5'd0;
  logic [4:0] trim_array, cal_code;
  logic split_p, split_n, cal_done, detector_flag;

  lahtr_cal search (
      .CLK(clk), .RST_N(rst_n), .CAL(cal), .TRIM_SEL(trim_sel), .TRIM(trim_pins), .FLAG(detector_flag),
      .TRIM_ARRAY(trim_array), .SPLITP(split_p), .SPLITN(split_n), .CAL_CODE(cal_code), .CAL_DONE(cal_done));

  lahtr #(.OFFSET(OFFSET), .G_N(G_N), .G_P(G_P), .X_N(X_N), .X_P(X_P), .R_N(R_N), .R_P(R_P),
          .SUPPLY_A(SUPPLY_A), .SUPPLY_B(SUPPLY_B), .MEMORY(MEMORY), .D5(D5)) dut (
      .VSENSE(vsense), .VREF(vref), .CLK(clk), .TRIM(trim_array), .SPLITP(split_p), .SPLITN(split_n),
      .FLAG(detector_flag), .AVDD(avdd));

  // The threshold probes drive the array through the pins, outside a search.
  task automatic drive(input logic [6:0] state);
    trim_sel  = 1'b0;
    trim_pins = state[6:2];
  endtask

  localparam int PIN_LATENCY = 1;  // rising edges from a pin word to the register, the search takes the pins' word at a rising edge
  `include "probe.svh"

  // From above: the pre-decision one code lower (code -15 is its own).
  function automatic logic [6:0] below(input logic [4:0] word);
    if (word[4] && word[3:0] != 4'd15) return {1'b1, word[3:0] + 4'd1, 2'b00};
    if (word[4]) return {word, 2'b00};
    if (word[3:0] != 4'd0) return {1'b0, word[3:0] - 4'd1, 2'b00};
    return {1'b1, 4'd1, 2'b00};
  endfunction

  real shift, found;
  logic bracketed;
  integer cycles, file;
  string path;

  task automatic search_at(input real offset_shift);
    vref     = 0.935 + offset_shift;
    vsense   = 1.70;
    trim_sel = 1'b1;
    rst_n    = 1'b0;
    wait_rise();
    rst_n = 1'b1;
    wait_rise();
    cal = 1'b1;
    wait_rise();
    cal = 1'b0;
    cycles = 0;
    while (!cal_done && cycles < 40) begin
      wait_rise();
      cycles = cycles + 1;
    end
    if (!cal_done) begin
      $display("error: no CAL_DONE within 40 cycles at a shift of %.3f mV", offset_shift * 1e3);
    end else begin
      threshold(below(cal_code), {cal_code, 2'b00}, 0.935, found, bracketed);
      if (bracketed) $display("cal %.6e %0d %.9e", offset_shift, cal_code, found - 0.935);
      else $display("error: the threshold at CAL's code %0d is not bracketed", cal_code);
    end
  endtask

  // The model's filter starts at the rail's first change, so the rail is set after time 0.
  initial begin
    #0.1 vsense = 1.70;
    if (!$value$plusargs("avdd=%f", avdd)) avdd = 1.8;
    if ($value$plusargs("shifts=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $display("error: can't open %s", path);
      else while ($fscanf(file, "%f\n", shift) == 1) search_at(shift);
    end else begin
      for (shift = SHIFT_FROM; shift <= SHIFT_TO + SHIFT_STEP / 2; shift = shift + SHIFT_STEP) search_at(shift);
    end
    $display("done");
    $finish;
  end
endmodule
