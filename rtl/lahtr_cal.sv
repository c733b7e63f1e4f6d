// Start-up trim search of the droop detector: sign, four magnitude bits, then one split decision.
module lahtr_cal (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CAL,
    input  logic       TRIM_SEL,
    input  logic [4:0] TRIM,
    input  logic       FLAG,
    output logic [4:0] TRIM_ARRAY,
    output logic       SPLITP,
    output logic       SPLITN,
    output logic [4:0] CAL_CODE,
    output logic       CAL_DONE
);

  // One-hot state with a busy flag, so that no path decodes the state register.
  typedef struct packed {
    logic busy;               // any state but IDLE
    logic sign;
    logic magnitude;
    logic low;
    logic split;
  } state_t;

  localparam state_t IDLE      = 5'b00000;
  localparam state_t SIGN      = 5'b11000;
  localparam state_t MAGNITUDE = 5'b10100;
  localparam state_t LOW       = 5'b10010;
  localparam state_t SPLIT     = 5'b10001;

  // Words at the end of a step, for one value of the decision read there.
  typedef struct packed {
    state_t     state;
    logic [4:0] code;
    logic [4:0] split_code;
  } outcome_t;

  // Sums for a step's end, for one value of the decision read there.
  typedef struct packed {
    logic       full;         // all four magnitude bits kept
    logic [4:0] end_code;     // the last code: the kept magnitude, or the split state's answer
    logic [4:0] low_code;
    logic [4:0] split_code;
  } sums_t;

  // Every register of the search, with IDLE and all else zero as the reset value.
  typedef struct packed {
    state_t     state;
    logic [1:0] cycle;        // 0..2 within a step, 0..3 in the split state
    logic       last;         // the next edge ends the step
    logic       sign;         // 1 = the code goes negative
    logic [3:0] magnitude;    // kept bits, with the bit on trial
    logic [3:0] trial;        // one-hot bit on trial
    logic [4:0] code;
    logic [4:0] split_code;   // the split state's word, launched after the low state
    logic       split_p;
    logic       split_n;
    logic       split_first;  // the split state's first decision
    logic       split_second;
    logic       done;
    logic [4:0] trim_array;
  } search_t;

  search_t  search;
  search_t  if_zero;
  search_t  if_one;
  search_t  next_search;
  sums_t    sums_zero;        // the step-end adders after a 0, two cycles ahead
  sums_t    sums_one;
  outcome_t outcome_zero;     // the step's end after a 0, a cycle ahead
  outcome_t outcome_one;
  logic     armed;            // CAL seen low since the last start

  // Sign-magnitude word, a zero magnitude always as +0.
  function automatic logic [4:0] word(input logic negative, input logic [3:0] size);
    return {negative & (size != 4'd0), size};
  endfunction

  // STEP-END SUMS
  // The adders of a step's end for one value of the decision, loaded a cycle before the outcomes.
  function automatic sums_t step_sums(input search_t now, input logic decision);
    sums_t      sums;
    logic [3:0] kept;
    logic [3:0] size;

    kept = (decision == now.sign) ? now.magnitude : (now.magnitude & ~now.trial);
    size = (decision == now.sign) ? now.magnitude + 4'd1 : now.magnitude;

    sums.full     = kept == 4'd15;
    sums.end_code = now.state.split ? word(now.sign, size) : word(now.sign, kept);

    // Low state: a plain code at least two steps below the rail's side of the bracket,
    // m-2 or -(m+3) down to -15, so that its decision is surely 0.
    if (now.sign) sums.low_code = {1'b1, (kept > 4'd12) ? 4'd15 : kept + 4'd3};
    else sums.low_code = (kept < 4'd2) ? {1'b1, 4'd2 - kept} : {1'b0, kept - 4'd2};

    // Split state: the split unit on the side that the sign trims, with code m-1, or with
    // code 1 on the other side for m = 0.
    sums.split_code = (kept == 4'd0) ? {~now.sign, 4'd1} : word(now.sign, kept - 4'd1);
    return sums;
  endfunction

  // STEP ENDS
  function automatic outcome_t step_end(input search_t now, input sums_t sums, input logic decision);
    outcome_t   next;
    logic [3:0] kept;

    next = '{now.state, now.code, now.split_code};
    kept = (decision == now.sign) ? now.magnitude : (now.magnitude & ~now.trial);

    case (now.state)
      SIGN: begin
        next.state = MAGNITUDE;
        next.code  = {decision, 4'b1000};
      end

      MAGNITUDE: begin
        if (now.trial != 4'b0001) begin
          next.code = {now.sign, kept | (now.trial >> 1)};
        end else if (sums.full) begin
          next.state = IDLE;
          next.code  = sums.end_code;
        end else begin
          next.state      = LOW;
          next.code       = sums.low_code;
          next.split_code = sums.split_code;
        end
      end

      SPLIT: begin
        next.state = IDLE;
        next.code  = sums.end_code;
      end

      default: ;
    endcase
    return next;
  endfunction

  // NEXT TRIM WORD
  // The code or the pins as advance leaves them, worked out beside it from the state flags and the
  // chosen outcome, so that the path to TRIM_ARRAY's flip-flop stays short and the pins enter last.
  function automatic logic [4:0] trim_word(input search_t now, input outcome_t chosen,
                                           input logic start, input logic select,
                                           input logic [4:0] pins);
    if (!now.state.busy) return start ? 5'd0 : (select ? now.code : pins);
    if (!now.last) return now.code;
    if (now.state.low) return now.split_code;
    return (chosen.state.busy || select) ? chosen.code : pins;
  endfunction

  // NEXT REGISTERS FOR ONE VALUE OF FLAG
  function automatic search_t advance(input search_t now, input outcome_t after_zero,
                                      input outcome_t after_one, input logic flag, input logic start,
                                      input logic select, input logic [4:0] pins);
    search_t  next;
    outcome_t   chosen;
    logic       answer;
    logic [3:0] kept;

    // The split state's first decision follows the low state's 0, so it is compared from above
    // but carries the change's kick. It is trusted only where it is 0, and a 1 is confirmed by
    // either later decision.
    answer = now.split_first ? (now.split_second | flag) : now.split_second;
    chosen = (now.state.split ? answer : flag) ? after_one : after_zero;
    kept   = (flag == now.sign) ? now.magnitude : (now.magnitude & ~now.trial);

    next = now;

    if (!now.state.busy) begin
      if (start) begin
        next       = '0;
        next.state = SIGN;
      end
    end else if (!now.last) begin
      next.cycle = now.cycle + 2'd1;
      next.last  = now.state.split ? now.cycle == 2'd2 : now.cycle == 2'd1;
      if (now.state.split && now.cycle == 2'd1) next.split_first = flag;
      if (now.state.split && now.cycle == 2'd2) next.split_second = flag;
    end else if (now.state.low) begin
      next.state   = SPLIT;
      next.last    = 1'b0;
      next.code    = now.split_code;
      next.split_p = now.sign;
      next.split_n = ~now.sign;
    end else begin
      next.cycle      = 2'd0;
      next.last       = chosen.state.low;
      next.state      = chosen.state;
      next.code       = chosen.code;
      next.split_code = chosen.split_code;
      next.split_p    = 1'b0;
      next.split_n    = 1'b0;
      next.done       = !chosen.state.busy;
      if (now.state.sign) begin
        next.sign      = flag;
        next.magnitude = 4'b1000;
        next.trial     = 4'b1000;
      end
      if (now.state.magnitude) begin
        next.magnitude = kept | (now.trial >> 1);
        next.trial     = now.trial >> 1;
      end
    end

    next.trim_array = trim_word(now, chosen, start, select, pins);
    return next;
  endfunction

  // FLAG LAST
  // FLAG comes late in the cycle, so both outcomes are worked out from registers and pins, and
  // FLAG only picks one of them.
  assign if_zero = advance(search, outcome_zero, outcome_one, 1'b0, CAL && armed, TRIM_SEL, TRIM);
  assign if_one  = advance(search, outcome_zero, outcome_one, 1'b1, CAL && armed, TRIM_SEL, TRIM);
  assign next_search = FLAG ? if_one : if_zero;

  // REGISTERS
  // The step's registers stand from its first edge, the sums loaded at its second edge and the
  // outcomes at its third. Every step that reads them lasts at least three edges.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      search       <= '0;
      sums_zero    <= '0;
      sums_one     <= '0;
      outcome_zero <= '0;
      outcome_one  <= '0;
      armed        <= 1'b1;
    end else begin
      search       <= next_search;
      sums_zero    <= step_sums(search, 1'b0);
      sums_one     <= step_sums(search, 1'b1);
      outcome_zero <= step_end(search, sums_zero, 1'b0);
      outcome_one  <= step_end(search, sums_one, 1'b1);
      if (!CAL) armed <= 1'b1;
      else if (!search.state.busy) armed <= 1'b0;
    end
  end

  // TRIM REGISTER'S WORD
  // The word reaches the analog register by CLK's fall, half a cycle after its launch, so it leaves
  // plain flip-flops, which are faster than those with an asynchronous reset. Reset takes them at
  // a rising edge of CLK while RST_N is low.
  logic [6:0] word_out;

  always_ff @(posedge CLK) begin
    if (!RST_N) word_out <= '0;
    else word_out <= {next_search.trim_array, next_search.split_p, next_search.split_n};
  end

  // OUTPUTS
  assign TRIM_ARRAY = word_out[6:2];
  assign SPLITP     = word_out[1];
  assign SPLITN     = word_out[0];
  assign CAL_CODE   = search.code;
  assign CAL_DONE   = search.done;

endmodule
