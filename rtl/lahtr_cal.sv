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

  state_t     state;
  logic [1:0] cycle;     // 0..2 within a step, 0..3 in the split step
  logic       armed;     // CAL seen low since the last start
  logic       sign;      // 1 = the code goes negative
  logic [3:0] magnitude; // kept bits, with the bit on trial
  logic [3:0] trial;     // one-hot bit on trial
  logic [4:0] code;
  logic       split_p;
  logic       split_n;
  logic       split_first; // the split step's decision read at its third edge

  // Sign-magnitude word, a zero magnitude always as +0.
  function automatic logic [4:0] word(input logic negative, input logic [3:0] size);
    return {negative & (size != 4'd0), size};
  endfunction

  // DECISION AT THE STEP'S LAST EDGE
  logic       sample;
  logic       agree;
  logic       split_answer;
  logic [3:0] kept;
  logic [3:0] final_size;

  assign sample       = (state == SPLIT) ? (cycle == 2'd3) : (state != IDLE) && (cycle == 2'd2);
  assign agree        = (FLAG == sign);
  assign split_answer = split_first | FLAG;
  assign kept         = agree ? magnitude : (magnitude & ~trial);
  assign final_size   = (split_answer == sign) ? magnitude + 4'd1 : magnitude;

  // SEARCH REGISTERS
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state     <= IDLE;
      cycle     <= 2'd0;
      armed     <= 1'b1;
      sign      <= 1'b0;
      magnitude <= 4'd0;
      trial     <= 4'd0;
      code      <= 5'd0;
      split_p   <= 1'b0;
      split_n   <= 1'b0;
      split_first <= 1'b0;
      CAL_DONE  <= 1'b0;
    end else begin
      if (!CAL) armed <= 1'b1;

      if (state == IDLE) begin
        if (CAL && armed) begin
          state     <= SIGN;
          cycle     <= 2'd0;
          armed     <= 1'b0;
          sign      <= 1'b0;
          magnitude <= 4'd0;
          trial     <= 4'd0;
          code      <= 5'd0;
          CAL_DONE  <= 1'b0;
        end
      end else if (!sample) begin
        cycle <= cycle + 2'd1;
        if (state == SPLIT && cycle == 2'd2) split_first <= FLAG;
      end else begin
        cycle <= 2'd0;
        case (state)
          SIGN: begin
            state     <= MAGNITUDE;
            sign      <= FLAG;
            magnitude <= 4'b1000;
            trial     <= 4'b1000;
            code      <= word(FLAG, 4'b1000);
          end

          MAGNITUDE: begin
            if (trial != 4'b0001) begin
              magnitude <= kept | (trial >> 1);
              trial     <= trial >> 1;
              code      <= word(sign, kept | (trial >> 1));
            end else if (kept == 4'd15) begin
              state     <= IDLE;
              magnitude <= kept;
              code      <= word(sign, kept);
              CAL_DONE  <= 1'b1;
            end else begin
              // Half-way state: the split unit on the side that the sign trims, with code m-1,
              // or with code 1 on the other side for m = 0.
              state     <= SPLIT;
              magnitude <= kept;
              code      <= (kept == 4'd0) ? {~sign, 4'd1} : word(sign, kept - 4'd1);
              split_n   <= ~sign;
              split_p   <= sign;
            end
          end

          // The split step holds one cycle more and answers 1 if either of its last two decisions
          // is 1. A 0 leaves the next decision approached from above, and with a positive memory a
          // 1 made after a 1 lies below the split point as approached from above too.
          SPLIT: begin
            state     <= IDLE;
            magnitude <= final_size;
            code      <= word(sign, final_size);
            split_p   <= 1'b0;
            split_n   <= 1'b0;
            CAL_DONE  <= 1'b1;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  // OUTPUTS
  assign TRIM_ARRAY = (state != IDLE || TRIM_SEL) ? code : TRIM;
  assign SPLITP     = split_p;
  assign SPLITN     = split_n;
  assign CAL_CODE   = code;

endmodule
