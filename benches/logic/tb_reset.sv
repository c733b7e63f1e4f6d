`timescale 1ns / 1ps

module tb_reset;

  localparam real PERIOD = 4.0;  // ns

  logic       CLK      = 1'b0;
  logic       RST_N    = 1'bx;
  logic       CAL      = 1'bx;
  logic       TRIM_SEL = 1'bx;
  logic [4:0] TRIM     = 5'bxxxxx;
  logic       FLAG     = 1'bx;

  wire  [4:0] TRIM_ARRAY;
  wire        SPLITP;
  wire        SPLITN;
  wire  [4:0] CAL_CODE;
  wire        CAL_DONE;

  int unknowns = 0;
  int failures = 0;
  int checks   = 0;

  lahtr_cal cal (
      .CLK(CLK), .RST_N(RST_N), .CAL(CAL), .TRIM_SEL(TRIM_SEL), .TRIM(TRIM), .FLAG(FLAG),
      .TRIM_ARRAY(TRIM_ARRAY), .SPLITP(SPLITP), .SPLITN(SPLITN), .CAL_CODE(CAL_CODE),
      .CAL_DONE(CAL_DONE)
  );

  always #(PERIOD / 2.0) CLK = ~CLK;

  // CHECKS
  // Each output that holds an X or Z bit counts once per check.
  task automatic count_unknowns(input string where);
    checks++;
    if ($isunknown(TRIM_ARRAY)) report_unknown(where, "TRIM_ARRAY");
    if ($isunknown(SPLITP)) report_unknown(where, "SPLITP");
    if ($isunknown(SPLITN)) report_unknown(where, "SPLITN");
    if ($isunknown(CAL_CODE)) report_unknown(where, "CAL_CODE");
    if ($isunknown(CAL_DONE)) report_unknown(where, "CAL_DONE");
  endtask

  task automatic report_unknown(input string where, input string name);
    unknowns++;
    $display("UNKNOWN t=%.1f ns %s: %s", $realtime, where, name);
  endtask

  task automatic expect_reset_state(input string where, input logic [4:0] array);
    if (!(SPLITP === 1'b0 && SPLITN === 1'b0 && CAL_CODE === 5'd0 && CAL_DONE === 1'b0
          && TRIM_ARRAY === array)) begin
      failures++;
      $display("FAIL t=%.1f ns %s: outputs %b %b%b %b %b after reset", $realtime, where,
               TRIM_ARRAY, SPLITP, SPLITN, CAL_CODE, CAL_DONE);
    end
  endtask

  task automatic edges(input int count);
    repeat (count) @(posedge CLK);
    #1.0;
  endtask

  // CAL_CODE and CAL_DONE reset at once; the trim word's plain flip-flops at a rising edge in reset.
  task automatic expect_search_reset(input string where);
    checks++;
    if ($isunknown(CAL_CODE)) report_unknown(where, "CAL_CODE");
    if ($isunknown(CAL_DONE)) report_unknown(where, "CAL_DONE");
    if (!(CAL_CODE === 5'd0 && CAL_DONE === 1'b0)) begin
      failures++;
      $display("FAIL t=%.1f ns %s: CAL_CODE %b CAL_DONE %b at once after reset", $realtime, where, CAL_CODE, CAL_DONE);
    end
  endtask

  // Both values of TRIM_SEL, with the pins known where they can be taken. In reset the array
  // holds code 0 whatever the pins from the first rising edge. Once released it takes the pins'
  // word at the next rise and must not show it before, not even after the fall between.
  task automatic check_both_selections(input string where);
    logic released;

    released = RST_N === 1'b1;
    TRIM_SEL = 1'b1;
    TRIM     = 5'bxxxxx;
    edges(1);
    count_unknowns(where);
    expect_reset_state(where, 5'd0);

    TRIM_SEL = 1'b0;
    TRIM     = 5'b10101;
    if (released) begin
      @(negedge CLK);
      #0.2;
      count_unknowns({where, ", pins before the next rise"});
      expect_reset_state({where, ", pins before the next rise"}, 5'd0);
      edges(1);
    end else #0.2;
    count_unknowns(where);
    expect_reset_state(where, released ? 5'b10101 : 5'd0);
  endtask

  // SEQUENCE
  initial begin
    // power-up: every register unknown, RST_N unknown for two edges
    edges(2);

    // reset asserted: the search's registers at once, the trim word at the next rising edge
    RST_N = 1'b0;
    #0.2;
    expect_search_reset("reset asserted, no edge yet");
    check_both_selections("reset asserted, first edge");

    // edges in reset with CAL and FLAG unknown, then each of their values
    edges(2);
    check_both_selections("in reset, CAL and FLAG unknown");
    CAL  = 1'b1;
    FLAG = 1'b1;
    edges(2);
    check_both_selections("in reset, CAL and FLAG high");
    CAL  = 1'b0;
    FLAG = 1'b0;
    edges(2);
    check_both_selections("in reset, CAL and FLAG low");

    // release with CAL low: idle, so FLAG may stay unknown
    FLAG = 1'bx;
    RST_N = 1'b1;
    edges(3);
    check_both_selections("released, CAL low, FLAG unknown");

    // a search, then reset in the middle of it
    FLAG     = 1'b0;
    CAL      = 1'b1;
    TRIM_SEL = 1'b0;
    edges(7);
    RST_N = 1'b0;
    #0.2;
    expect_search_reset("reset during a search, no edge yet");
    check_both_selections("reset during a search");
    CAL = 1'b0;
    edges(2);
    RST_N = 1'b1;
    edges(2);
    check_both_selections("released after a search was cut");

    $display("logic_reset checks=%0d unknowns=%0d failures=%0d", checks, unknowns, failures);
    $finish;
  end

endmodule
