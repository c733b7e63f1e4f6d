`timescale 1ns / 1ps

module tb_search #(
    parameter real G_N          = 0.148,
    parameter real G_P          = 0.148,
    parameter real X_N          = 0.012,
    parameter real X_P          = 0.012,
    parameter real R_N          = 1.5,
    parameter real R_P          = 1.5,
    parameter real SUPPLY_A     = 0.0,
    parameter real SUPPLY_B     = 0.0,
    parameter real MEMORY       = 0.2e-3,
    parameter real KICK         = 0.0,
    parameter real AVDD_LEVEL   = 1.8
);

  // The set's offsets, offset_at(0) to offset_at(OFFSETS - 1), are written by benches/logic.py.
  `include "offsets.svh"

  localparam real PERIOD = 4.0;  // ns, 250 MHz

  logic       CLK      = 1'b0;
  logic       RST_N    = 1'b0;
  logic       CAL      = 1'b0;
  logic       TRIM_SEL = 1'b0;
  logic [4:0] TRIM     = 5'b10110;
  real        VSENSE;
  real        VREF;
  real        AVDD;

  logic [4:0] trim_array [OFFSETS];
  logic       split_p [OFFSETS];
  logic       split_n [OFFSETS];
  logic [4:0] cal_code [OFFSETS];
  logic       cal_done [OFFSETS];
  logic       flag [OFFSETS];
  int         failures [OFFSETS];
  int         searches [OFFSETS];
  real        residuals [OFFSETS];
  int         beyond [OFFSETS];

  always #(PERIOD / 2.0) CLK = ~CLK;

  // CASES
  for (genvar i = 0; i < OFFSETS; i++) begin : cases
    search_case #(
        .OFFSET(offset_at(i)), .G_N(G_N), .G_P(G_P), .X_N(X_N), .X_P(X_P),
        .R_N(R_N), .R_P(R_P), .SUPPLY_A(SUPPLY_A), .SUPPLY_B(SUPPLY_B), .MEMORY(MEMORY),
        .KICK(KICK)
    ) bench (
        .CLK(CLK), .RST_N(RST_N), .CAL(CAL), .TRIM_SEL(TRIM_SEL), .TRIM(TRIM), .VSENSE(VSENSE),
        .VREF(VREF), .AVDD(AVDD), .trim_array(trim_array[i]), .split_p(split_p[i]),
        .split_n(split_n[i]), .cal_code(cal_code[i]), .cal_done(cal_done[i]), .flag(flag[i]),
        .failures(failures[i]), .searches(searches[i]), .worst_residual(residuals[i]),
        .out_of_range(beyond[i])
    );
  end

  // SEQUENCE CHECKS
  // Every case sees the same CAL, so their searches start together and are followed in step.
  localparam int REPORTED_MAX = 20;

  int         sequence_failures = 0;
  logic       armed = 1'b1;
  logic       cal_seen;
  logic       select_seen;
  logic [4:0] pins_seen;
  logic       flag_seen [OFFSETS];
  logic       searching [OFFSETS];
  logic       done_state [OFFSETS];
  logic [4:0] code_state [OFFSETS];
  logic [4:0] expected [OFFSETS];
  logic       expected_p [OFFSETS];
  logic       expected_n [OFFSETS];
  logic       sign [OFFSETS];
  logic [3:0] size [OFFSETS];
  logic       split_first [OFFSETS];
  logic       split_second [OFFSETS];
  realtime    last_rise = 0.0;
  int         started = 0;

  task automatic fail(input int i, input string what);
    sequence_failures++;
    if (sequence_failures <= REPORTED_MAX)
      $display("FAIL offset_mv=%.3f t=%.1f ns: %s", offset_at(i) * 1e3, $realtime, what);
  endtask

  `define CHECK(condition, i, what) if ((condition) !== 1'b1) fail(i, what)

  function automatic logic [4:0] word(input logic negative, input logic [3:0] magnitude);
    return {negative && magnitude != 0, magnitude};
  endfunction

  // Plain code two steps below the rail's side of the bracket, m-2 or -(m+3) down to -15.
  function automatic logic [4:0] low_word(input logic negative, input logic [3:0] magnitude);
    if (negative) return {1'b1, magnitude > 4'd12 ? 4'd15 : magnitude + 4'd3};
    return magnitude < 4'd2 ? {1'b1, 4'd2 - magnitude} : {1'b0, magnitude - 4'd2};
  endfunction

  task automatic rise();
    @(posedge CLK);
    last_rise   = $realtime;
    cal_seen    = CAL;
    select_seen = TRIM_SEL;
    pins_seen   = TRIM;
    for (int i = 0; i < OFFSETS; i++) flag_seen[i] = flag[i];
  endtask

  task automatic check_cycle();
    @(negedge CLK);
    for (int i = 0; i < OFFSETS; i++) begin
      if (searching[i]) begin
        `CHECK(trim_array[i] === expected[i], i,
               $sformatf("TRIM_ARRAY %b during a search, %b expected", trim_array[i], expected[i]));
        `CHECK(split_p[i] === expected_p[i] && split_n[i] === expected_n[i], i,
               $sformatf("split lines %b%b during a search, %b%b expected", split_p[i],
                         split_n[i], expected_p[i], expected_n[i]));
        `CHECK(cal_done[i] === 1'b0, i, "CAL_DONE high during a search");
      end else begin
        `CHECK(split_p[i] === 1'b0 && split_n[i] === 1'b0, i, "split line high outside a search");
        `CHECK(cal_done[i] === done_state[i], i,
               $sformatf("CAL_DONE %b outside a search, %b expected", cal_done[i], done_state[i]));
        `CHECK(cal_code[i] === code_state[i], i,
               $sformatf("CAL_CODE %b outside a search, %b expected", cal_code[i], code_state[i]));
        `CHECK(trim_array[i] === (select_seen ? code_state[i] : pins_seen), i,
               $sformatf("TRIM_ARRAY %b outside a search with TRIM_SEL %b at the last rise",
                         trim_array[i], select_seen));
      end
    end
  endtask

  // One step: the word launched at an edge stands for three cycles, and FLAG is read at the third
  // edge, which carries the second decision on the word. The low state stands for one cycle and
  // the split state after it for four, with FLAG read at its third, fourth and fifth edges.
  task automatic step(input int count);
    repeat (count) begin
      check_cycle();
      rise();
      if (!cal_seen) armed = 1'b1;
    end
  endtask

  task automatic search();
    logic [3:0] trial;

    for (int i = 0; i < OFFSETS; i++) begin
      searching[i]  = 1'b1;
      done_state[i] = 1'b0;
      expected[i]   = 5'd0;
      expected_p[i] = 1'b0;
      expected_n[i] = 1'b0;
    end
    step(3);

    for (int i = 0; i < OFFSETS; i++) begin
      sign[i] = flag_seen[i];
      size[i] = 4'd0;
    end
    for (int b = 3; b >= 0; b--) begin
      for (int i = 0; i < OFFSETS; i++) expected[i] = word(sign[i], size[i] | (4'd1 << b));
      step(3);
      for (int i = 0; i < OFFSETS; i++)
        if (flag_seen[i] == sign[i]) size[i] = size[i] | (4'd1 << b);
    end

    // low state, skipped at magnitude 15
    for (int i = 0; i < OFFSETS; i++) begin
      if (size[i] == 4'd15) begin
        searching[i]  = 1'b0;
        done_state[i] = 1'b1;
        code_state[i] = word(sign[i], size[i]);
      end else begin
        expected[i] = low_word(sign[i], size[i]);
      end
    end
    step(1);

    // split state
    for (int i = 0; i < OFFSETS; i++) begin
      expected[i]   = size[i] == 0 ? {~sign[i], 4'd1} : word(sign[i], size[i] - 4'd1);
      expected_p[i] = sign[i];
      expected_n[i] = ~sign[i];
    end
    step(2);
    for (int i = 0; i < OFFSETS; i++) split_first[i] = flag_seen[i];
    step(1);
    for (int i = 0; i < OFFSETS; i++) split_second[i] = flag_seen[i];
    step(1);
    for (int i = 0; i < OFFSETS; i++) begin
      if (searching[i]) begin
        logic answer;
        answer          = split_first[i] ? split_second[i] | flag_seen[i] : split_second[i];
        searching[i]    = 1'b0;
        done_state[i]   = 1'b1;
        code_state[i]   = word(sign[i], answer == sign[i] ? size[i] + 4'd1 : size[i]);
      end
    end
  endtask

  initial begin
    for (int i = 0; i < OFFSETS; i++) begin
      searching[i]  = 1'b0;
      done_state[i] = 1'b0;
      code_state[i] = 5'd0;
    end
    // Outside a search the array holds the word chosen at the last rise, so the checks begin
    // at the first rise after the release.
    wait (RST_N === 1'b1);
    rise();
    forever begin
      if (!cal_seen) armed = 1'b1;
      else if (armed) begin
        armed = 1'b0;
        started++;
        search();
      end
      check_cycle();
      rise();
    end
  end

  // LAUNCHES ONLY AT RISING EDGES
  for (genvar i = 0; i < OFFSETS; i++) begin : launches
    always @(trim_array[i] or split_p[i] or split_n[i])
      if (RST_N === 1'b1 && $realtime - last_rise > 0.05)
        fail(i, "trim word changed away from a rising edge");
  end

  // Inputs change 1 ns after a rising edge, away from both edges.
  task automatic cycles(input int count);
    repeat (count) @(posedge CLK);
    #1.0;
  endtask

  // STIMULUS
  initial begin
    int  total;
    int  total_beyond;
    real worst;

    VSENSE <= 1.70;
    VREF   <= 0.935;
    AVDD   <= AVDD_LEVEL;

    cycles(1);
    RST_N = 1'b1;

    // pins, then CAL's reset code
    cycles(1);
    TRIM = 5'b00011;
    cycles(1);
    TRIM_SEL = 1'b1;
    cycles(1);

    // first search: CAL held past its end, the pins on another word and TRIM_SEL low
    TRIM_SEL = 1'b0;
    TRIM     = 5'b01010;
    CAL      = 1'b1;
    cycles(22);
    CAL = 1'b0;
    cycles(1);
    TRIM_SEL = 1'b1;
    cycles(1);

    // second search: CAL pulsed, TRIM_SEL high
    CAL = 1'b1;
    cycles(1);
    CAL = 1'b0;
    cycles(20);
    TRIM_SEL = 1'b0;
    TRIM     = 5'b11111;
    cycles(2);

    // results
    if (started != 2) fail(0, $sformatf("%0d searches started, 2 expected", started));
    total        = 0;
    total_beyond = 0;
    worst        = 0.0;
    for (int i = 0; i < OFFSETS; i++) begin
      `CHECK(searches[i] == 2, i, $sformatf("CAL_DONE rose %0d times over two searches", searches[i]));
      total += failures[i];
      total_beyond += beyond[i];
      if (residuals[i] > worst) worst = residuals[i];
    end
    total += sequence_failures;
    $display("logic_set cases=%0d failures=%0d worst_residual_mv=%.6f searches_beyond_range=%0d",
             OFFSETS, total, worst * 1e3, total_beyond);
    $finish;
  end

endmodule
