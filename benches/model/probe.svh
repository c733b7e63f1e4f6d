// One decision of the model from above, with the pins of the bench that includes it.

// The rail is held at the level through four decisions on the plan's first state, so that the filter
// has settled and the last of them sets the memory; the test decision follows on the second state.
task automatic decide(input real level, input logic [6:0] earlier, input logic [6:0] state, output logic flag);
  wait_rise();
  vsense = level / 0.55;
  drive(earlier);
  repeat (4) wait_rise();
  drive(state);
  repeat (PIN_LATENCY + 1) wait_rise();
  #3.4;
  flag = detector_flag;
endtask

// Threshold from above: the comparator-referred level where the test decision turns from 0 to 1.
task automatic threshold(input logic [6:0] earlier, input logic [6:0] state, input real guess, output real found,
                         output logic bracketed);
  real low, high, middle;
  logic flag_low, flag_high, flag;
  low  = guess - 30.0e-3;
  high = guess + 30.0e-3;
  decide(low, earlier, state, flag_low);
  decide(high, earlier, state, flag_high);
  bracketed = flag_low && !flag_high;
  found = 0.0;
  if (bracketed) begin
    while (high - low > 0.1e-6) begin
      middle = (low + high) / 2.0;
      decide(middle, earlier, state, flag);
      if (flag) low = middle;
      else high = middle;
    end
    found = (low + high) / 2.0;
  end
endtask
