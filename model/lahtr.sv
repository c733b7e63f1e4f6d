// Real-number model of the droop detector's analog macro, with its trip level referred to the comparator.
`timescale 1ns / 1ps

module lahtr #(
    parameter real OFFSET   = 0.0,     // V
    parameter real G_N      = 0.148,   // V, I/gm seen by the DIN bank
    parameter real G_P      = 0.148,   // V, I/gm seen by the DIP bank
    parameter real X_N      = 0.012,   // unit over node capacitance, DIN
    parameter real X_P      = 0.012,   // unit over node capacitance, DIP
    parameter real R_N      = 1.5,     // split unit on DIN, in units
    parameter real R_P      = 1.5,     // split unit on DIP, in units
    parameter real SUPPLY_A = 0.0,     // V/V
    parameter real SUPPLY_B = 0.0,     // 1/V, the trim shift's supply slope
    parameter real MEMORY   = 0.2e-3,  // V, approached from above minus from below
    parameter real KICK     = 0.0,     // V, for a change of 15 units
    parameter real TAU      = 1.0,     // ns
    parameter real D5       = 0.9,     // ns, clock to flag at 5 mV overdrive
    parameter real TR       = 0.05     // ns per e-fold of overdrive
) (
    input  real        VSENSE,
    input  real        VREF,
    input  logic       CLK,
    input  logic [4:0] TRIM,
    input  logic       SPLITP,
    input  logic       SPLITN,
    output logic       FLAG,
    input  real        AVDD
);

  localparam real DIVIDER      = 0.55;
  localparam real AVDD_NOMINAL = 1.8;  // V
  localparam real DELAY_MIN    = 0.1;  // ns
  localparam real DELAY_MAX    = 3.5;  // ns, inside the 4 ns cycle

  // TRIM LAW
  function automatic real removed_n(input logic [4:0] word, input logic split_n);
    return (word[4] ? 0.0 : real'(word[3:0])) + (split_n ? R_N : 0.0);
  endfunction

  function automatic real removed_p(input logic [4:0] word, input logic split_p);
    return (word[4] ? real'(word[3:0]) : 0.0) + (split_p ? R_P : 0.0);
  endfunction

  function automatic real trim_shift(input logic [4:0] word, input logic split_p, input logic split_n);
    return G_N * $ln(1.0 / (1.0 - X_N * removed_n(word, split_n)))
         - G_P * $ln(1.0 / (1.0 - X_P * removed_p(word, split_p)));
  endfunction

  // TRIP LEVEL WITHOUT MEMORY AND KICK
  function automatic real trip_level(input logic [4:0] word, input logic split_p, input logic split_n);
    real trim;
    trim = trim_shift(word, split_p, split_n);
    return VREF + OFFSET + trim
         + SUPPLY_A * (AVDD - AVDD_NOMINAL) + SUPPLY_B * trim * (AVDD - AVDD_NOMINAL);
  endfunction

  // INPUT FILTER
  // The filter starts at the rail's first value and follows each later change exactly, with the
  // rail held between changes, so a bench must set VSENSE after time 0 or by a nonblocking assignment.
  real     rail_divided;
  real     filter_state;
  realtime filter_time;
  logic    filter_started = 1'b0;

  function automatic real filtered_at(input realtime now);
    return rail_divided + (filter_state - rail_divided) * $exp(-(now - filter_time) / TAU);
  endfunction

  always @(VSENSE) begin
    if (filter_started) filter_state = filtered_at($realtime);
    else filter_state = DIVIDER * VSENSE;
    filter_started = 1'b1;
    filter_time    = $realtime;
    rail_divided   = DIVIDER * VSENSE;
  end

  // TRIM REGISTER
  logic [4:0] word    = 5'd0;
  logic       split_p = 1'b0;
  logic       split_n = 1'b0;
  real        change_units = 0.0;  // code change taken at the last fall

  always @(negedge CLK) begin
    change_units = (removed_n(TRIM, SPLITN) - removed_p(TRIM, SPLITP))
                 - (removed_n(word, split_n) - removed_p(word, split_p));
    word    = TRIM;
    split_p = SPLITP;
    split_n = SPLITN;
  end

  // DECISION
  logic last_decision = 1'b1;  // FLAG is high from power-up
  logic decision;
  real  level;
  real  overdrive;
  real  delay;

  initial FLAG = 1'b1;

  always @(posedge CLK) begin
    level = trip_level(word, split_p, split_n)
          + (last_decision ? -MEMORY / 2.0 : MEMORY / 2.0)
          + KICK * change_units / 15.0;
    overdrive = filtered_at($realtime) - level;
    decision  = overdrive < 0.0;

    delay = D5 + TR * $ln(5.0e-3 / (($abs(overdrive) > 0.05e-3) ? $abs(overdrive) : 0.05e-3));
    if (delay < DELAY_MIN) delay = DELAY_MIN;
    if (delay > DELAY_MAX) delay = DELAY_MAX;

    last_decision = decision;
    FLAG <= #(delay) decision;
  end

endmodule
