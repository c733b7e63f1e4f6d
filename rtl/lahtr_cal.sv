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

  typedef enum logic [1:0] {
    IDLE,
    SIGN,
    MAGNITUDE,
    SPLIT
  } state_t;

  // Every register but armed, with IDLE and all else zero as the reset value.
  typedef struct packed {
    state_t     state;
    logic [1:0] cycle;       // 0..2 within a step, 0..3 in the split step
    logic       sign;        // 1 = the code goes negative
    logic [3:0] magnitude;   // kept bits, with the bit on trial
    logic [3:0] trial;       // one-hot bit on trial
    logic [4:0] code;
    logic       split_p;
    logic       split_n;
    logic       split_first; // the split step's decision read at its third edge
    logic       done;
    logic [4:0] trim_array;
  } search_t;

  search_t search;
  search_t if_zero;
  search_t if_one;
  logic    armed;            // CAL seen low since the last start

  // Sign-magnitude word, a zero magnitude always as +0.
  function automatic logic [4:0] word(input logic negative, input logic [3:0] size);
    return {negative & (size != 4'd0), size};
  endfunction

  // NEXT REGISTERS FOR ONE VALUE OF FLAG
  function automatic search_t advance(input search_t now, input logic flag, input logic start,
                                      input logic select, input logic [4:0] pins);
    search_t    next;
    logic       sample;
    logic [3:0] kept;
    logic       answer;
    logic [3:0] size;

    next   = now;
    sample = (now.state == SPLIT) ? (now.cycle == 2'd3) : (now.cycle == 2'd2);
    kept   = (flag == now.sign) ? now.magnitude : (now.magnitude & ~now.trial);
    answer = now.split_first | flag;
    size   = (answer == now.sign) ? now.magnitude + 4'd1 : now.magnitude;

    if (now.state == IDLE) begin
      if (start) begin
        next       = '0;
        next.state = SIGN;
      end
    end else if (!sample) begin
      next.cycle = now.cycle + 2'd1;
      if (now.state == SPLIT && now.cycle == 2'd2) next.split_first = flag;
    end else begin
      next.cycle = 2'd0;
      case (now.state)
        SIGN: begin
          next.state     = MAGNITUDE;
          next.sign      = flag;
          next.magnitude = 4'b1000;
          next.trial     = 4'b1000;
          next.code      = word(flag, 4'b1000);
        end

        MAGNITUDE: begin
          if (now.trial != 4'b0001) begin
            next.magnitude = kept | (now.trial >> 1);
            next.trial     = now.trial >> 1;
            next.code      = word(now.sign, kept | (now.trial >> 1));
          end else if (kept == 4'd15) begin
            next.state     = IDLE;
            next.magnitude = kept;
            next.code      = word(now.sign, kept);
            next.done      = 1'b1;
          end else begin
            // Half-way state: the split unit on the side that the sign trims, with code m-1,
            // or with code 1 on the other side for m = 0.
            next.state     = SPLIT;
            next.magnitude = kept;
            next.code      = (kept == 4'd0) ? {~now.sign, 4'd1} : word(now.sign, kept - 4'd1);
            next.split_n   = ~now.sign;
            next.split_p   = now.sign;
          end
        end

        // The split step holds one cycle more and answers 1 if either of its last two decisions
        // is 1. A 0 leaves the next decision approached from above, and with a positive memory a
        // 1 made after a 1 lies below the split point as approached from above too.
        default: begin
          next.state     = IDLE;
          next.magnitude = size;
          next.code      = word(now.sign, size);
          next.split_p   = 1'b0;
          next.split_n   = 1'b0;
          next.done      = 1'b1;
        end
      endcase
    end

    next.trim_array = (next.state != IDLE || select) ? next.code : pins;
    return next;
  endfunction

  // FLAG LAST
  // FLAG comes late in the cycle, so both outcomes are worked out from registers and pins, and
  // FLAG only picks one of them.
  assign if_zero = advance(search, 1'b0, CAL && armed, TRIM_SEL, TRIM);
  assign if_one  = advance(search, 1'b1, CAL && armed, TRIM_SEL, TRIM);

  // REGISTERS
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      search <= '0;
      armed  <= 1'b1;
    end else begin
      search <= FLAG ? if_one : if_zero;
      if (!CAL) armed <= 1'b1;
      else if (search.state == IDLE) armed <= 1'b0;
    end
  end

  // OUTPUTS
  assign TRIM_ARRAY = search.trim_array;
  assign SPLITP     = search.split_p;
  assign SPLITN     = search.split_n;
  assign CAL_CODE   = search.code;
  assign CAL_DONE   = search.done;

endmodule
