`timescale 1ns / 1ps

module search_case #(
    parameter real OFFSET   = 0.0,
    parameter real G_N      = 0.148,
    parameter real G_P      = 0.148,
    parameter real X_N      = 0.012,
    parameter real X_P      = 0.012,
    parameter real R_N      = 1.5,
    parameter real R_P      = 1.5,
    parameter real SUPPLY_A = 0.0,
    parameter real SUPPLY_B = 0.0,
    parameter real MEMORY   = 0.2e-3,
    parameter real KICK     = 0.0
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CAL,
    input  logic       TRIM_SEL,
    input  logic [4:0] TRIM,
    input  real        VSENSE,
    input  real        VREF,
    input  real        AVDD,
    output logic [4:0] trim_array,
    output logic       split_p,
    output logic       split_n,
    output logic [4:0] cal_code,
    output logic       cal_done,
    output logic       flag,
    output int         failures,
    output int         searches,
    output real        worst_residual,
    output int         out_of_range
);

  localparam real RESIDUAL_LIMIT = 1.5e-3;  // V
  localparam int  REPORTED_MAX   = 3;       // failure lines printed per case

  lahtr_cal cal (
      .CLK(CLK), .RST_N(RST_N), .CAL(CAL), .TRIM_SEL(TRIM_SEL), .TRIM(TRIM), .FLAG(flag),
      .TRIM_ARRAY(trim_array), .SPLITP(split_p), .SPLITN(split_n), .CAL_CODE(cal_code),
      .CAL_DONE(cal_done)
  );

  lahtr #(
      .OFFSET(OFFSET), .G_N(G_N), .G_P(G_P), .X_N(X_N), .X_P(X_P), .R_N(R_N), .R_P(R_P),
      .SUPPLY_A(SUPPLY_A), .SUPPLY_B(SUPPLY_B), .MEMORY(MEMORY), .KICK(KICK)
  ) macro (
      .VSENSE(VSENSE), .VREF(VREF), .CLK(CLK), .TRIM(trim_array), .SPLITP(split_p),
      .SPLITN(split_n), .FLAG(flag), .AVDD(AVDD)
  );

  // CHECK COUNT
  initial begin
    failures       = 0;
    searches       = 0;
    worst_residual = 0.0;
    out_of_range   = 0;
  end

  task automatic fail(input string what);
    failures++;
    if (failures <= REPORTED_MAX)
      $display("FAIL offset_mv=%.2f t=%.1f ns: %s", OFFSET * 1e3, $realtime, what);
  endtask

  // The message is formatted only for a failed check, which keeps the sweep fast.
  `define EXPECT(condition, what) if ((condition) !== 1'b1) fail(what)

  // WORDS
  function automatic int code_of(input logic [4:0] value);
    return value[4] ? -int'(value[3:0]) : int'(value[3:0]);
  endfunction

  function automatic logic [4:0] word_of(input int code);
    return code < 0 ? {1'b1, 4'(-code)} : {1'b0, 4'(code)};
  endfunction

  // Thresholds are judged as approached from above (after a decision of 0), the way the trim
  // bench measures the residual on the transistors.
  function automatic real trip(input int code);
    return macro.trip_level(word_of(code), 1'b0, 1'b0) + MEMORY / 2.0;
  endfunction

  // Half-way state of the bracket (low, low + 1): the split unit on the side that the sign
  // trims, with code m-1, or with code 1 on the other side for m = 0.
  function automatic real split_trip(input int low);
    int size;
    if (low >= 0) begin
      size = low;
      return MEMORY / 2.0 + (size == 0 ? macro.trip_level(word_of(-1), 1'b0, 1'b1)
                                       : macro.trip_level(word_of(size - 1), 1'b0, 1'b1));
    end
    size = -(low + 1);
    return MEMORY / 2.0 + (size == 0 ? macro.trip_level(word_of(1), 1'b1, 1'b0)
                                     : macro.trip_level(word_of(-(size - 1)), 1'b1, 1'b0));
  endfunction

  // FINAL CODE AGAINST THE MODEL
  task automatic judge(input logic [4:0] final_word);
    real rail;
    real residual;
    real best_residual;
    real middle;
    real split;
    real band_low;
    real band_high;
    int  code;
    int  best;
    int  low;
    int  nearer;

    rail     = 0.55 * VSENSE;
    code     = code_of(final_word);
    residual = trip(code) - rail;
    residual = residual < 0.0 ? -residual : residual;

    best          = -15;
    best_residual = 1.0;
    for (int k = -15; k <= 15; k++) begin
      real gap;
      gap = trip(k) - rail;
      gap = gap < 0.0 ? -gap : gap;
      if (gap < best_residual) begin
        best_residual = gap;
        best          = k;
      end
    end
    `EXPECT(code - best <= 1 && best - code <= 1, $sformatf("code %0d, best %0d", code, best));

    if (rail > trip(15) || rail < trip(-15)) begin
      out_of_range++;
      `EXPECT(code == (rail > trip(15) ? 15 : -15), $sformatf("code %0d beyond the range", code));
    end else begin
      if (residual > worst_residual) worst_residual = residual;
      `EXPECT(residual <= RESIDUAL_LIMIT,
                  $sformatf("residual %.3f mV at code %0d", residual * 1e3, code));

      low = -15;
      while (low < 14 && trip(low + 1) <= rail) low++;
      middle = (trip(low) + trip(low + 1)) / 2.0;
      nearer = (rail - trip(low) <= trip(low + 1) - rail) ? low : low + 1;
      // A negative memory can leave a 1 after a 1 standing for a split point up to the memory
      // above the one from above. A positive one leaves only the split unit's own error.
      split     = split_trip(low);
      band_low  = split < middle ? split : middle;
      band_high = split + (MEMORY < 0.0 ? -MEMORY : 0.0);
      band_high = band_high > middle ? band_high : middle;
      if (rail < band_low || rail > band_high)
        `EXPECT(code == nearer, $sformatf("code %0d, the nearer code is %0d", code, nearer));
    end
  endtask

  // Every search is judged on the code that CAL_DONE comes up with.
  always @(posedge cal_done) begin
    searches++;
    judge(cal_code);
  end

endmodule
