Lahtr design review
===================

Each finding of the reviews, with its failing case, its severity, the fix or the reason for none,
and the test or run that covers it. DR-1 to DR-11 are the review of the plan, R2-1 to R2-4 the
second review of the plan, R3-1 to R3-15 the review of the first landing, R4-1 and R4-2 on later reviews. Severity: *high* breaks
a row of the specification or the detector's function, *medium* takes a budget or a margin the
rows rely on, *low* is a fault of the project's process or documents.

Figures are from the CI run (``.ci/run`` in a clean clone with an empty HOME, whose ``signoff run``
reports are build/signoff/lahtr and build/signoff/core), on the extracted core with the other
blocks schematic, unless they name another run. The design notes (doc/design-notes.md) hold each
failure met on the way.

.. list-table::
   :header-rows: 1
   :widths: 8 22 7 30 33

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and its result
   * - DR-1
     - Divider units wide enough for 0.8 mV ratio sigma load the 1 ns filter with 32 fF (tau 1.4 ns
       at tt, 1.7 ns at ss).
     - medium
     - Units 0.85 x 11.92 um, their poly capacitance counted in the 40 fF; ratio sigma budgeted at
       1.8 mV and trimmed through the divider.
     - The droop bench prints tau_ns, tau_reset_ns and the ratio (tt 1.44 / 1.02 ns; the flag delay
       row met at every corner, 5.56 ns at worst). The offset ranking gives the divider units
       1.36 mV against 1.8 mV (``make offset-ranking``).
   * - DR-2
     - The pair's gate charge at tail turn-on dips both inputs and eats the overdrive at ss, -20 C,
       1.71 V.
     - medium
     - None complete: the dip is common mode and arrives alike through the replica network. Three
       attempts (design notes, note 22): the neutralisation, which raised it; compensation
       capacitors from CLK_I, which slowed ss; a smaller pair, which raised the offset.
     - The delay bench prints cm_dip_mv at every corner: 194-298 mV, against the budget's 20 % of
       the overdrive (pending cm_dip_budget); clock to flag is met with it, 1.30 ns at ss.
   * - DR-3
     - At 105 C I/gm rises about 25 %, so the local step and with it the residual grow.
     - high
     - First steps 1.70-1.74 mV at tt; the local step at the codes used under 2.6 mV at every corner.
     - The trim bench prints the local step of each sample: 1.98-2.42 mV at sf, the worst; residual
       1.13 mV at worst (sf), against 1.5 mV.
   * - DR-4
     - Adding capacitance gives a logarithmic range under 25 mV.
     - high
     - Removal polarity (code 0 = every unit on); units 0.42 x 0.23 um after the neutralisation and
       the drawing (notes 15, 20).
     - trimdac: range 26.9 mV, mean step 1.87 mV at tt (the split units, on at every code, took 1.2 mV of range) (rows trim_range and trim_step met).
   * - DR-5
     - A start-up search with the reference on both inputs cannot see the divider's ratio error.
     - high
     - CAL (rtl/lahtr_cal.sv) searches through the divider with the rail held at 1.70 V.
     - The CAL bench runs the RTL in d_cosim around the whole detector on three seeded samples at
       tt, ss and ff and measures its final code's residual at the rail (row cal_residual).
   * - DR-6
     - A search that changes TRIM on CLK's rise moves the units during an integration.
     - high
     - TRIM is registered on CLK's fall; the bit lines switch 0.55 ns into the reset phase (tt).
     - trimlate (the row trim_change_late): 0 wrong decisions of 48 at every corner, full-range
       changes included. A change during a running search comes with the search.
   * - DR-7
     - Supply benches only at code 0; 100 MHz ripple meets a 250 MHz clock at five phases only.
     - medium
     - psr and ripple at codes -15, 0, +15; ripple's start phase swept over 0, 18, 36, 54 degrees.
     - psr: 0.71 mV at worst (ff), against 3 mV. ripple: 0 wrong decisions of 252 at each corner.
   * - DR-8
     - The residual counted inside the 5 mV overdrive, and the noise share too small.
     - medium
     - The overdrive is counted from the threshold measured at the same code on the same netlist.
     - ripple as DR-7; the noise bench's estimate is 0.46-0.59 mV rms.
   * - DR-9
     - 240 trim samples at 25-35 transients each take 20-50 minutes.
     - high
     - Thresholds interpolated from the latch's regeneration (note 17); the register of R3-5; a
       testbench without kit cells.
     - The trim bench prints transients, timepoints and cpu_s: 10-20 transients a sample (12.6-14.1
       on average by corner). CI's cost is in the README.
   * - DR-10
     - The kit's short-channel factor makes the pair's mismatch 3.2 mV, not 2.7.
     - medium
     - Budget 3.2 mV; the pair 7 x 0.43 um.
     - The offset ranking: the input pair 3.06 mV, every draw at once 3.50 mV (schematic); offset
       sigma 3.67 mV at tt on the extracted core (row offset_sigma and its 5 mV stretch row met).
   * - DR-11
     - The precharge kick 2 ns before the next sample leaves the threshold dependent on the previous
       decision.
     - high
     - The replica network, the neutralisation (R3-1) and the SR latch's input inverters (R3-2).
     - The row decision_memory (the project's own, 0.5 mV on every sample at every corner): 0.44 mV
       at worst (ss), after a misread threshold was mended (note 30).
   * - R2-1
     - CAL with an added divider correction rounds twice and leaves a whole step.
     - high
     - CAL searches through the divider at 1.70 V with no added correction and no reference
       switch; its code is the through-divider code.
     - cal_residual (transistors) and cal_model_residual (around the fitted model at every corner).
   * - R2-2
     - The droop rows pass on a flag raised before any droop.
     - high
     - droop_post fails a phase with a flag before the crossing; the row droop_no_early_flag.
     - 0 false flags at every corner; the planted fault divider_legs_swapped is caught.
   * - R2-3
     - CAL's divider correction has no defined input.
     - medium
     - TRIM_SEL selects the pins' word or CAL's outside a search, and CAL's word drives the array
       during one; there is no correction word, because CAL's own code is the through-divider code.
     - The logic bench checks the array's word against the pins and against CAL_CODE.
   * - R2-4
     - TRIM changing just before a rising edge moves the units during an integration.
     - high
     - The register of DR-6 (setup -84 ps, hold 175 ps at tt, its check deck).
     - trimlate as DR-6; the planted fault trim_register_rising_edge (the pulse on CLK's rise) is
       caught by trim_change_late.
   * - R3-1
     - The Di nodes' swing feeds back through the pair's C_gd and a third of the input difference
       is lost in 300 ps.
     - high
     - Neutralisation capacitors, MIM 1.24 um square, each input to the opposite Di node (notes
       13, 20). The noise bench says what its held Di nodes leave out.
     - The delay bench prints diff_kept_300ps at every corner, and the row input_kick (the
       project's own, at least 0.9) holds it: 0.908 (ff) to 1.138 (ss). Power after the repairs
       and the split units: 190.5 uW, 9.5 uW inside the row.
   * - R3-2
     - memory_mv -0.61 mV at ss: the SR latch's input load follows its state, and part of the cause
       was not found.
     - high
     - Two equal inverters in front of the SR latch, and the neutralisation, which was the rest of
       the cause (A/B runs, note 14).
     - decision_memory as DR-11.
   * - R3-3
     - The ripple row never judges a decision just after one of the other sign.
     - high
     - Each ripple run alternates sides every decision for ten decisions between held stretches;
       every decision but the first is judged.
     - supply_ripple: 0 wrong decisions of 252 at each corner.
   * - R3-4
     - A search that launches its code at CLK's fall reads the old code's decision.
     - medium
     - The search launches each code at a rising edge and reads the second decision on it; the
       model takes the word at CLK's fall and acts from the next rise.
     - The logic bench checks the launch and read edges of every step; trimlate changes TRIM 50 ps
       before and after a rising edge.
   * - R3-5
     - The kit's cell netlists carry no junction areas, and were 80 % of every transient's cost.
     - medium
     - trim_decode of the design's own transistors with ad/as/pd/ps, pulse-triggered latches
       (note 19; 93 transistors with the split bits, note 24).
     - Its check deck (decode table, setup, hold, late changes, power) at every corner and
       crossing; ``make power-breakdown``.
   * - R3-6
     - CI took 83 minutes against 120, on a fast machine.
     - high
     - The register of R3-5, interpolated thresholds, the testbench without kit cells.
     - CI's CPU, wall time and core count, recorded in the README.
   * - R3-7
     - A full-range TRIM change leaves the first decision on the new code 1.17 mV off.
     - medium
     - The register switches the bit lines 0.55 ns into the reset phase (it was 0.8 ns).
     - trimlate cases E and F, +15 to -15 and back at 5 mV beyond the new code's threshold: 0 wrong
       decisions at every corner.
   * - R3-8
     - FLAG sits at mid-supply during a 1 us power-up.
     - medium
     - The NAND latch is coupled and skewed to come up set (note 16).
     - The powerup bench (rows powerup_defined, powerup_flagged, powerup_settles): FLAG defined and
       high from AVDD = 0.8 V, then low at the first decision.
   * - R3-9
     - ``make droop`` fails on a fresh clone (no .venv).
     - low
     - The Makefile makes its environment for every target that runs Python, and draws the core.
     - ``make droop`` in the clean clone of the CI run.
   * - R3-10
     - The review table was not where the specification keeps it.
     - low
     - This file; docs/ moved to doc/.
     - (this table)
   * - R3-11
     - Bang-bang decisions at one rail level cannot tell the nearer of CAL's two last codes.
     - high
     - A split unit of 1.5 units on each bank (SPLITP, SPLITN), removed with one code less: its
       threshold lies half-way between the last two codes, and CAL's last decision is made there
       (notes 25, 28).
     - cal_model_residual at every corner (0.80-1.45 mV), cal_residual on transistors (0.16-0.81
       mV, tt, ss, ff); the logic bench over the corners' parameter sets: 0 failed checks, worst
       residual 1.496 mV (sf).
   * - R3-12
     - CAL's first read after a code change carries the change's kick.
     - medium
     - CAL reads the second decision after each change and never the first; the model carries
       the kick (first decision after a change) and the decision memory, and the split step reads
       a decision made after a 0 (note 28).
     - The logic bench sweeps kick and memory over the corners' ranges; the CAL bench on
       transistors.
   * - R3-13
     - The logic rows run at one corner, and a refit hides a circuit fault.
     - medium
     - CAL around the fitted model inside the per-corner model bench; model_trip judged at codes
       and split states the fit did not use, at both supplies.
     - model_trip and cal_model_residual at every corner; the planted fault decode_bits_swapped
       (bits 3 and 2 of the decode crossed) is caught by model_trip (6.2-10.2 mV at the five corners in
       CI's faults check).
   * - R3-14
     - Output buffers, an ungated register and a rescaled filter would pass 200 uW.
     - high
     - Neutralisation rather than a larger filter capacitor; a register as light as the gated kit
       cells; the MOS neutralisation devices replaced by MIM capacitors when the drawn core showed
       their cost (note 20).
     - The power row: 190.5 uW at tt; ``make power-breakdown``: 172.3 uW (schematic).
   * - R3-15
     - A CI budget in wall minutes does not bound the slowest machine.
     - high
     - CI is held to 60 core-minutes of CPU, counted also in transients and time points.
     - CI's user and system time and core count, recorded in the README; every command bench
       prints its transients and timepoints.
   * - R4-1
     - At fs a written 1 is lost over the opposite word; CAL ends at -8, 6.8 mV off.
     - high
     - QB's latch PMOS narrowed to 0.42 um (note 32).
     - trim_register_write (fs, 48 samples); 20 crossings outside CI; cal_residual at fs.
   * - R4-2
     - FLAG's power-up level, the droop row's worst phase and 1.5 ns validity were stated unconditionally.
     - low
     - Narrowed to a 1 us ramp, four phases 1 ns apart, 5 mV overdrive.
     - powerup, droop and delay benches, unchanged.
