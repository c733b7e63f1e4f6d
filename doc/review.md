# Lahtr review table

Each finding of the design review of the plan (DR-1..DR-11), and each case of the second review of
the plan (R2-1..R2-4), with the test or run that covers it and its result so far, or the step that
will cover it. Figures are schematic with estimated wire loads; runs are from the project's root.
"CI run" is `.ci/run` in a clean clone with an empty HOME (its `signoff run signoff/lahtr.toml`
ended in SIGNOFF OPEN; figures from build/signoff/lahtr/report.json and each bench's log there).
The ratio sigma of DR-1 and the plan's unregistered decode of R2-4 come from the dev runs named
beside them, not from the CI run.

| finding | what covers it | result so far |
|---|---|---|
| DR-1 divider matching against the 1 ns filter | units 0.85 x 11.92 um (within the fix's 0.69-1.0 um); the droop bench fits the filter (clock stopped high, the largest input capacitance, and low) and prints tau_ns, tau_reset_ns and the ratio beside flag_delay_ns; the 48-sample trim run includes the divider's mismatch in offset_mv | tau_ns 1.21 tt, 1.46 ss, 1.00 ff, 1.26 sf, 1.19 fs; tau_reset_ns 0.63-0.99; flag delay met with them (4.28-5.57 ns against 8) (CI run). Ratio sigma 1.39 mV comparator-referred, 48 seeds at tt (the block's check deck benches/blocks/divider.sp in a seed loop). Ranked one group at a time (`make offset-ranking`, 48 samples at tt): divider units 1.73 mV on the whole detector against the 1.8 mV budget line (1.39 mV from the DC ratio above) |
| DR-2 common-mode dip at integration start | the delay bench prints cm_dip_mv at every corner beside clk_to_flag_ns | cm_dip_mv 145-215 mV, over the 100 mV estimate and far over 20% of the pair's overdrive (pending cm_dip_budget); the delay row is met with it: 0.80-1.22 ns, ss the slowest (CI run) |
| DR-3 trim step at 105 C | the trim bench prints step_mv, the local step at each sample's code, at every corner | local steps 2.01-2.28 mV at sf and 1.96-2.17 mV at ff (105 C), 1.62-1.84 mV at tt, all under 2.6 mV; residual at most 1.01 mV (sf) over 240 samples (CI run) |
| DR-4 logarithmic trim range | removal polarity in trim_array and trim_decode (code 0 = all units on); trimdac prints range_mv and the first steps | range 26.75 mV, mean step 1.85 mV, first steps 1.67 and 1.65 mV at tt: rows trim_range and trim_step met (CI run) |
| DR-5 start-up search can't see the divider | third step (pending cal_search, cal_residual, cal_trim_word); case R2-1 changes the fix | not built |
| DR-6 trim changed while the clock runs | TRIM registered on CLK's falling edge (trim_decode); the row trim_change_late (trimlate bench) changes TRIM 50 ps either side of a rising edge of the CLK pin; a code change during a running search on transistors comes with the search (third step) | 0 wrong decisions of 32 at every corner (CI run); the plan's unregistered decode in a copy: 4 of 32 at tt (design notes, note 7); the planted fault trim_register_rising_edge is caught |
| DR-7 supply benches at code 0 only; coherent ripple | psr and ripple at codes -15, 0, +15; ripple's start phase 0, 18, 36, 54 degrees, 20 judged decisions a side, phase and code | trip_shift_mv 1.01-1.62 mV over the corners, always from code +15 (CI run); ripple 0 wrong decisions of 480 at each corner (20 judged decisions a side, phase and code), smallest lead of the right integration node 5.26 ps (sf) (CI run) |
| DR-8 overdrive budget | ripple's overdrive counted from the threshold measured at the same code on the same netlist (benches/ripple.py); the noise bench's estimate | input_noise_mv 0.48-0.63 mV rms over the corners, an estimate (CI run); ripple as above |
| DR-9 CI time of the trim search | seeded search (code from the removal law, brackets predicted from the codes already measured), rail and codes changed by `alter` in one ngspice session; the trim bench prints transients and cpu_s for each sample | 28-32 transients and 112-119 s of one core a sample on average by corner with eight at once (65 s alone), over the 25 and 20 s budgeted (pending trim_search_cost); the whole CI run took 83 minutes on 8 cores (CI run in a clean clone; README); two attempts to cut the cost in design notes, note 12 |
| DR-10 input-pair mismatch factor | the pair 7 x 0.43 um (3 um2) with the kit's factor counted; the 48-sample offset sigma | offset sigma 4.70 mV at tt (4.44-5.82 mV at the other corners, not rows) (CI run). The latch's share, not the pair's, was the failure met (design notes, note 5). Ranked one group at a time (`make offset-ranking`, 48 samples at tt): input pair 2.80 mV against 3.2 budgeted, latch referred 2.91 mV against 1.5 (design notes, note 13) |
| DR-11 decision memory from the precharge kick | the trim bench prints memory_mv (threshold from above minus from below, code 0) at every corner | -0.08 to -0.02 mV at tt, but down to -0.89 mV at ss, -0.30 mV at sf and -0.33 mV at fs, over the 0.5 mV held for it (pending decision_memory); the ripple row holds the whole overdrive budget at every corner (CI run) |
| R2-1 CAL with an added divider correction can't hold 1.5 mV | a rule for the start-up search, in signoff/pending (cal_residual): search through the divider at 1.70 V, no reference switches, no added correction, residual of CAL's final code judged | not built yet (third step). The case holds for the plan: two roundings of whole codes add up to one step, and the residual row, which never uses CAL, would not show it |
| R2-2 droop rows pass on a flag raised before any droop | droop_post fails the measurement when FLAG is 1 at any decision or any point between the first settled decision and the crossing, in any phase, and measures the delay only from a 0-to-1 edge after the crossing; the project's row droop_no_early_flag (droop.false_flags, max 0); the planted fault divider_legs_swapped (the tap at 0.45 of the rail, FLAG always 1) is caught by droop_flag_typical | fixed: false_flags 0 at every corner; the fault is caught (CI run). The case held for the plan, by reading (not simulated): a false flag in one phase of four hides behind the worst of the others |
| R2-3 CAL's divider correction has no defined input | a rule for the start-up search, in signoff/pending (cal_trim_word) | not built yet (third step). The case holds for the plan's port table, which names no port or store for the correction |
| R2-4 TRIM may change so late that the units switch during integration | TRIM registered on CLK's falling edge in trim_decode (setup -84 ps, hold 175 ps at tt with the pulsed latches, from the block's check deck benches/blocks/trim_decode.sp); the project's row trim_change_late | fixed: 0 wrong decisions of 32 at every corner (CI run); the plan's unregistered decode, in a copy: 4 wrong of 32 at tt |
