# Lahtr design notes

Each design failure met, as symptom, cause and fix. Figures are from the schematic with estimated
wire loads, unless a note says otherwise (notes 18 and 20 are on the drawn and extracted core);
each names the run that gave it.
Runs named `signoff sim ... BENCH --corner C` were made from the project's root.

## 1. Input pair in a model bin with non-physical parameters
- Symptom: the first prototype deck stopped with `Fatal: Dsub = -0.0355 is negative` for the
  pair at w=4 l=0.75 nf=2.
- Cause: the kit's nfet_01v8 bins are chosen by total width and length; inside bin 21
  (w 3-5 um, l 0.5-1 um) the interpolated Dsub turns negative at that point.
- Fix: sizes checked against every corner and temperature before use (an operating point of one
  device per size, five corners at -20, 27 and 105 C); the pair went to w=5 l=0.6, later to
  w=7 l=0.43 nf=2 (note 6).

## 2. Multi-finger 0.42 um devices fail at the ss corner
- Symptom: trim units drawn as nf=2..8 fingers of 0.42 um ran at tt but stopped at ss with
  `Fatal: Pclm = -0.747 is not positive` (bin 24 at w=3.36) and `Pclm = -0.065` (bin 32 at
  w=1.68 nf=4); a 12-finger fixed capacitor (w=5.04) failed at tt with a negative u0.
- Cause: the bin follows the total width, while the parameters are evaluated at the finger's
  width, outside the range the bin was fitted for.
- Fix: every trim unit is a single-finger device (nf=1, w=0.42), one instance per unit; no
  0.42 um finger sits in a multi-finger device anywhere in the design.

## 3. Trim step too large, then too small
- Symptom: in the first core with ideal inputs, one trim unit moved the threshold by 2.35 mV
  (target 1.6-1.7 mV); with a fixed 8 fF MIM on each integration node, and the real input
  network, the steps fell to 1.39 mV and the range to 21.6 mV (limit 25 mV)
  (`signoff sim signoff/lahtr.toml trimdac --corner tt`).
- Cause: the step is (I/gm) dC / C_Di; the ideal-input prototype had a larger I/gm than the
  circuit with its real input network, whose common-mode dip at tail turn-on lowers the pair's
  overdrive during integration.
- Fix: the fixed capacitance was cut step by step (8, 4.2, 3.4 fF) and later removed, when the
  latch's release devices grew (note 5); the trim unit's length went from 0.15 to 0.17 um when
  the wider pair added drain capacitance (note 6). Result: first steps 1.65 and 1.67 mV, mean step
  1.85 mV, range 26.7 mV (`signoff sim signoff/lahtr.toml trimdac --corner tt`, schematic).

## 4. Memory measured with forced codes far away
- Symptom: thresholds at code 0 approached "from above" and "from below", with the previous
  decision forced by codes -15 and +15, differed by 0.4 mV or more.
- Cause: the code change itself, 2 ns before the test decision, moves that decision's threshold
  by about 0.02 mV per code (the units' switching charge couples to the inputs): with pre-codes
  -15, -2, -1, +1, +2, +15 the threshold at code 0 read -0.21, +0.07, +0.09, +0.12, +0.15,
  +0.41 mV, close to a line in the pre-code, with no step between -1 and +1 beyond it (a
  dev run of lahtr.threshold at tt, first core).
- Fix: the pre-decision is taken one code away (lahtr/threshold.py): its bias stays under half
  the 0.05 mV resolution, and memory_mv is the difference of the two approaches with a one-code
  change each.

## 5. Offset sigma 15.5 mV: the latch devices
- Symptom: the first 48-sample trim run gave an offset sigma of 15.5 mV against the 8 mV limit
  and the 4.1 mV budget, and 4 samples out of the trim range
  (`signoff sim signoff/lahtr.toml trim --corner tt`, first core).
- Cause: found by putting a 10 mV source in series with one gate at a time (a dev copy of the
  netlist, nominal models) and reading the threshold's shift: the input pair moved it by 1.00 of
  the gate shift, the latch's cross-coupled PMOS by 0.31 and the release NMOS by 0.22, the
  precharge PMOS by 0.006, the latch NMOS, the latch tail and a trim unit by 0.002 or less. The
  latch's minimum devices (PMOS 1 x 0.15, release NMOS 0.5 x 0.15) have Vth sigmas of 15 and 44 mV
  (the kit multiplies nfet mismatch by 3.6 at 0.5 x 0.15); divided only by a first-stage gain of
  about 4.5 they gave 8.8 and 13.8 mV at the input. The budget's 1.5 mV for the latch assumed a
  gain of 6 or more and did not count the kit's small-device factor.
- Fix: release NMOS 2.2 x 0.3 (stronger against the latch PMOS, so the outputs stay low until the
  integration nodes fall further: more gain, and the PMOS's share fell from 0.31 to 0.17 of its
  gate shift), latch PMOS 2 x 0.35, latch NMOS 1 x 0.15, latch tail 8 um. Sweep of four sizes:
  latch-referred 4.4, 2.8, 2.2 and 1.8 mV. The release gates take the place of the fixed MIM in
  C_Di.

## 6. The larger latch made the decision slow
- Symptom: clock to flag went from 0.75 to 1.09 ns at tt and to 1.31 ns at ss (limit 1.5 ns)
  (`signoff sim signoff/lahtr.toml delay --corner tt,ss`).
- Cause: the stronger release devices hold the outputs until the integration nodes are near
  0.6 V, and the nodes fell at only 2.3 V/ns (pair 5 x 0.6 with its 0.16 mA).
- Fix: pair 7 x 0.43 (the same area for the same offset, W/L 16 instead of 8.3) with an 8 um
  tail, and the latch tail doubled: 0.92 ns at tt, 1.16 ns at ss, 0.77-1.02 ns at the other
  corners (`signoff sim signoff/lahtr.toml delay --corner tt,ss,ff,sf,fs`).

## 7. Trim change just before a clock edge (a case of the review of the plan)
- Symptom, for the plan's unregistered decode (a copy with buffers in place of the trim
  register, `signoff sim signoff/lahtr.toml trimlate --corner tt` in that copy): with the rail
  10 mV above code 0's threshold and TRIM changed from 0 to -15 at 50 ps before or after the CLK
  pin's rise, the decision at that edge flagged a healthy rail; 10 mV below with 0 -> +15, the
  flag was dropped; 4 wrong decisions of 32.
- Cause: the change reaches the trim units through the decode gates after the integration has
  begun, and their switching charge kicks an integration node.
- Fix: TRIM is registered on CLK's falling edge (trim_decode), so the units switch only at the
  start of the 2 ns reset phase; the same run on the design: 0 wrong decisions of 32. The row
  trim_change_late (the project's own) keeps it.

## 8. Power over the budget: the trim register's clock
- Symptom: 189.8 uW at tt against the 200 uW limit and a budget near 160 uW
  (`signoff run signoff/lahtr.toml`, power; `make power-breakdown`): clock_gen 48.9, first stage
  45.7, latch 34.0, divider 32.4, trim_decode 28.8 uW.
- Cause: the larger latch and tails of notes 5 and 6 load the clock phases and the latch; the five
  trim flip-flops are clocked every cycle although the code rarely changes (5.5 uW each).
- Fix: the latch tail back to 4 um (0.04 ns slower: 0.96 ns at tt); the trim register's clock gated
  by a kit clock gate that passes CLK's fall only when the pins differ from the word held. Power
  161.1 uW (trim_decode 6.8 uW); setup and hold of TRIM grow to 0.16 ns each (the gate's enable
  must settle before the fall), still far inside the 2 ns phases.

## 9. Periphery, first cuts (each block's check deck in benches/blocks/, run by `make blocks`)
- clock_gen: a four-stage chain with a transmission gate took 200 ps from the pin to CLK_I; two
  inverters against three left 40-65 ps of skew between CLK_I and CLKB_I. Fix: one pin inverter,
  then an always-on transmission gate against an inverter: 118 ps to CLK_I, skew 10-18 ps at all
  corners (over the 0.10 ns clock-path budget at tt, 0.15 ns at ss; clock to flag holds).
- sr_latch: with an inverter on QB driving FLAG, R to FLAG took 212 ps (R, then Q, then QB's
  series PMOS, then the inverter). Fix: FLAG = NOR(R, QB), with a mirror dummy gate on S so that
  both comparator outputs see the same load: 81 ps from R, 122 ps from S at tt.
- ref_filter: a step on VREF settles 2.3% slower than a step on the rail through the divider,
  since it moves both ends of the string. Seen from the comparator input, the two networks are
  the same (pole and kick recovery within 0.01%), which is what the replica is for; kept.

## 10. Decision memory at the cold corners
- Symptom: memory_mv (threshold from above minus from below, code 0) of -0.89 to -0.42 mV at ss
  and to -0.30 mV at sf and -0.33 mV at fs, against -0.08 to -0.02 mV at tt (CI run in a clean
  clone, 48 samples a corner; the full run before it read -0.93 mV at ss);
  the nominal circuit at ss gives -0.61 mV (a dev run of lahtr.threshold).
- Cause, not yet shown: a likely path is the latch output's swing coupling through the release
  device's gate-drain capacitance into its integration node, so that the two nodes start the
  precharge from different levels and the precharge kick reaches the inputs unequally; the kick
  decays more slowly at ss (tau 1.46 ns). The ripple row, which holds the whole 5 mV overdrive
  budget, has no wrong decision at any corner.
- Fix: open (pending decision_memory), for the second step.

## 11. Bench and tool failures
- libngspice: `ngSpice_nospiceinit` crashes before `ngSpice_Init`, and a missing status or
  background callback crashes `ngSpice_Init`; the session starts the library in an empty folder
  and sends the start-up file's lines itself. A missing deck or a `.model` without a type makes
  the library exit for good: `load` checks the file first, and a session after an exit is refused.
- Repeated `.lib` loads of the kit in one process take twice as long each time (5.7, 11.5, 22 s);
  the benches load the kit once, in the written-out form that signoff's header has (0.3 s).
- The trim bench's repeat check first used another plan (two decisions) than the search (four):
  8 of 48 samples read as a moved threshold, since another PWL changes ngspice's time grid and
  moves a decision by up to about 0.05 mV. The check now repeats the search's own plan.
- The fixture read FLAG past the end of the record: the CLK pin lags the clock source by the
  driver's delay; the transient now runs 0.3 ns past the last read.
- The delay bench at fs: a pre-decision four codes away did not force the opposite decision
  (steps are about 1.3 mV at -20 C); it is now eight codes away.
- The trim bench's consistency check between plans first allowed one resolution (0.05 mV): 7 of
  240 samples failed at ss, where the two plans' time grids moved a decision by up to 0.1 mV. It
  now allows four resolutions (lahtr/threshold.py, GRID).
- One ss sample failed when FLAG was still undecided 3.5 ns after a pre-decision that sat within
  a hair of its threshold. A pre-decision is now read as unsure (not forced) instead of failing
  the sample; an undecided test decision still fails it.
- The first planted fault (the divider's legs swapped) was no catch at first: in the faulted copy
  the droop post stopped on the filter fit, which assumed the ratio 0.55, and a crash is no catch.
  The fit now leaves the ratio free and prints it (ratio), and the droop row fails by having no
  flag delay (every phase flags before the crossing).
- `.noise` fails under KLU (`Noise simulation is not (yet) supported with 'option KLU'`): the
  noise deck sets `.options sparse`. A `.save` line starves `.noise` of its data: the deck saves
  after the noise run.
- ngspice's input-referred noise spectrum divides by the gain at each frequency, which blows up
  above the filter's pole: the noise post integrates the output noise and divides by the
  low-frequency gain.
- Repeating one trim sample by hand, outside signoff, gave another offset (tt seed 1: -2.25 mV
  against +2.68 mV in CI): signoff's start-up file (build/signoff/lahtr/spice/.spiceinit, found
  through SPICE_USERINIT_DIR) sets `ngbehavior=hsa`, which changes how the kit's netlist is read
  and so the mismatch draw. With SPICE_USERINIT_DIR set to that folder the hand run repeats CI's
  figures to the last digit.
- The offset ranking's first reading of the draws stopped with `no such device` and a garbled
  name: ngspice corrupts a command line of a few thousand characters (a `print` of forty instance
  parameters). The ranking now reads at most about 800 characters a command (lahtr/mismatch.py).
- The kit's special devices (sky130_fd_pr__special_nfet_01v8, 21 in the kit's flip-flops and clock
  gate of the first trim register, 4 in the first testbench's flag register) draw their mismatch into their own model
  card (toxe, vth0, voff), not into delvto. An `altermod` of those three values on the nominal
  netlist did not give the mismatch netlist's device back (threshold at the operating point
  0.7239 V against 0.7210 V, tt seed 1, a dev run), so the ranking leaves them nominal; the
  all-groups check (note 13) bounds what they add.
- The first crossings run counted the trim_decode deck's `Error: measure ... out of interval` lines
  as failures. The deck expects them (an output that does not move has no crossing and counts as
  settled) and judges its measures itself, so tools/crossings.py no longer fails a run on them.
- The ripple bench at ss gave 4 wrong decisions, each the last of a run at code +15: ngspice
  garbles a command of more than about 1000 characters, and the TRIM pins' PWL for 22 decisions of
  one code (43 points a pin) came back with its last points wrong (an alter test: 779 characters
  read back right, 1169 did not). The PWLs now carry points only where a level changes, and the
  session refuses any command over 900 characters before sending it.
- The sr_latch check deck failed its own measures (meas_ok 0, flag_rise_ps 1e12) at the four
  crossings with high passives (`make crossings`): its start-up state named Q and QB but not the
  input inverters' outputs, which `uic` then set to 0, an active set, so FLAG started high and made
  no first rise. The latch was not at fault; the deck now starts every latch node defined.

## 12. CI took 83 minutes, not 30
- Symptom: `.ci/run` in a clean clone with an empty HOME took 4985 s on this machine's 8 cores
  (spec runs 4714 s, faults 217 s, unit tests 26 s). The 240 trim samples took 59 minutes, at
  112-119 s of one core a sample on average by corner (28-32 transients); ripple's slow corners
  took the last 17 minutes. The same `signoff run` of the same design took 34.7 minutes on the
  machine of an earlier run, at 35-51 s a sample.
- Cause: the cost is the transistor-level transient itself, about 2 s of one core for a 10.3 ns
  run of the whole detector with the kit's BSIM4 models at 50 ps print step, 28-32 of them a
  sample (two thresholds at code 0, the seeded search, the repeat). This machine is slower per
  core than the earlier one, and eight runs at once are 1.7 times slower each than one alone (tt
  sample 1: 65 s alone, 111 s in CI).
- Attempt 1: KLU in place of Sparse 1.3 in the fixture (a scratch copy, tt sample 1 alone): 61 s
  against 65 s, the same thresholds. Not worth a change: the solver is not where the time goes.
- Attempt 2: a 200 ps print step in place of 50 ps (so a longer largest step): 47 s, but code 0's
  threshold moved by 0.27 mV, over five times the search's 0.05 mV resolution. Rejected: the
  trim rows' accuracy comes first.
- Attempt 3, and the fix: three changes, each measured. The kit cells of the trim register and of
  the testbench's clock driver and flag register cost far more than their share of transistors
  (a 10.3 ns transient: 1.86 s with them, 0.16 s with the register replaced by static bit lines,
  the clock from a source through 100 ohm and FLAG into a capacitor); the register is now the
  design's own (note 19), 0.34 s. Thresholds come from the latch's regeneration (note 17), 13
  transients of 8.1 ns a sample on average. And a shorter first reset phase, tried to save 1 ns a
  transient, moved the next decision's threshold by 0.13 mV and was dropped. The CI run in a clean
  clone with an empty HOME: 387 s on 8 cores, 41.1 core-minutes of CPU, against 83 minutes
  before; the trim samples take 12.6-14.1 transients and 6.0-6.4 s of CPU on average by corner.

## 13. Input kick: a third of the input difference lost in 300 ps
- Symptom: with the rail 5 mV above code 0's threshold, the input difference INP - INN 300 ps into
  the integration was 0.60 of its value just before (a probe deck of the detector at tt, trim
  register replaced by static bit lines, schematic).
- Cause: as the integration nodes part, the pair's gate-drain capacitance pulls the input on the
  side that falls first down more than the other, and the inputs sit behind 24.75 kohm.
- Fix: a neutralisation device on each input, a gate on INP whose source and drain are on DIN, and
  its mirror. Sweep of its width at 6.4 um fingers of 0.43 um length: kept 0.91 at 5.0 um, 0.98
  at 6.0, 1.04 at 7.0, the same within 0.01 at tt, ss and ff; 6.4 um chosen. The device is an
  overlap capacitor like the one it cancels, so the two track over process. Delay bench, tt:
  diff_kept_300ps 1.08; clock to flag 0.96 ns at tt and 1.19 ns at ss, against 1.22 ns at ss
  before (`signoff sim signoff/lahtr.toml delay --corner tt` and `ss`, schematic).
- Costs met on the way: the devices' drain area adds about 3 fF to each integration node, which cut
  the first trim step to 1.39 mV and the range to 21.8 mV (note 15); and their channel forms once
  an integration node has fallen below INP - Vth, after the decision, so the input capacitance of
  the held evaluation phase (the droop bench's tau_ns) rose from 1.21 to 1.78 ns, while the reset
  phase's (tau_reset_ns) stayed at 0.97 ns. A MIM capacitor of 1.07 um square gave the same
  neutralisation (kept 0.95 at 1.0 um, 1.09 at 1.2 um) and a tau_ns of 1.29 ns with the same flag
  delay (5.31 ns at tt), but it follows the MIM's own corner (11 % high or low) rather than the
  pair's overlap. The MOS device was kept at first; on the drawn core its channel and junction cost
  about 22 uW and the MIM took its place (note 20).

## 14. Decision memory at ss: the rest of the cause
- Symptom: memory_mv -0.61 mV at ss with no mismatch (threshold from above minus from below, a
  dev run of lahtr.threshold); with two equal inverters between the comparator outputs and the SR
  latch, -0.39 mV.
- Cause, by A/B runs at ss and tt (no mismatch, the landed trim register): the SR latch's input
  load followed its state (-0.61 to -0.39 mV at ss), and the rest was the same kick as note 13:
  the latch output's swing and the diverging integration nodes reach the inputs through the
  pair's gate-drain capacitance one decision before and decay through the input filter, more
  slowly at ss (tau 1.46 ns), so the next sample still sees a part that depends on the previous
  decision.

  | variant | memory_mv at tt | at ss |
  |---|---|---|
  | landed | -0.05 | -0.61 |
  | SR latch behind inverters | -0.05 | -0.39 |
  | neutralised pair, SR latch as landed | +0.11 | (a test decision at its threshold did not settle) |
  | both | +0.02 | -0.02 |

- Fix: both. memory_mv is now a row of the project's own (decision_memory, 0.5 mV, every sample
  at every corner).

## 15. Trim range under 25 mV after the neutralisation
- Symptom: trimdac at tt gave a range of 21.8 mV and a mean step of 1.49 mV, both rows missed
  (`signoff sim signoff/lahtr.toml trimdac --corner tt`, schematic).
- Cause: the neutralisation devices' drains (note 13) added to the integration nodes'
  capacitance, and the step goes as one unit's capacitance over the node's.
- Fix: trim units 0.42 x 0.21 um instead of 0.42 x 0.17: range 27.2 mV, mean step 1.88 mV, first
  steps 1.72 mV (same command).

## 16. FLAG through power-up
- Symptom: AVDD ramped from 0 to 1.8 V in 1 us with the clock running and the rail at 1.8 V: FLAG
  sat at 0.21-0.36 of AVDD until AVDD reached 0.8 V, then rose (a run of benches/powerup.sp, tt,
  with the NAND latch skewed by sizes alone).
- Cause: the cross-coupled NAND latch, with no input active, settled at its balanced point while
  the supply rose, since its subthreshold currents at AVDD under 0.8 V are a few nA and its
  regeneration takes longer than the ramp. Sizes alone do not move that point far enough.
- Fix: a 9.7 fF MIM capacitor from Q to AVDD, whose displacement current on the ramp (17 nA) sets
  the latch, and QB's pull-down widened. In the latch alone FLAG is high from AVDD = 0.7 V; in the
  detector from 0.77 V, where the core's own outputs leave mid-supply. Below about 0.8 V the kit's
  1.8 V gates are in weak inversion and settle in tens of ns, and the rows (powerup_defined,
  powerup_flagged) hold from 0.8 V. The capacitor sets the latch on a ramp of this speed; a ramp
  far slower leaves the power-up state to the sizes' skew.

## 17. Thresholds from the latch's regeneration instead of bisection
- Symptom: a threshold to 0.05 mV took 10 or more two-decision transients by bisection, and a trim
  sample 24-41 transients (note 12).
- Cause: each transient gave one bit, the flag, and threw away how far the latch had to go.
- Fix: the latch's margin, v(OUTN) - v(OUTP), grows linearly with the level's distance from the
  threshold until it saturates, so two probes either side give the threshold by interpolation.
  Traps met: the first stage's early imbalance moves the margin's zero by up to 0.13 mV in the
  first 700 ps and the regeneration outgrows it later, so the margins are compared at the last
  instant before either reaches a third of AVDD; a line between probes 12 mV apart missed by
  0.9-2.4 mV (the transfer bends and the far probe saturates early), and a parabola through three
  probes was no better once the far probe saturated. So the search closes in with pairs of probes
  0.4 mV apart. Against bisection to 4 uV on the flag, at tt on two samples: 0.014, 0.003, 0.002
  and 0.006 mV apart (a dev run of lahtr.threshold beside `signoff sim signoff/lahtr.toml trim
  --corner tt --samples 2`). A trim sample now takes 13-16 transients of 8.1 ns.

## 18. The drawn core: offset from its own wiring, and the integration nodes' capacitance

The core is drawn by layout/core.py (`make layout`, build/layout/core.gds; picture below, made by
tools/plot_layout.py through `make layout-plot`). It is 10.4 x 23.1 um. From the bottom: a
substrate tap, input pair row 1, the tail, pair row 2, a substrate tap, the latch NMOS row, the
latch PMOS row and the n-well tap. The first drawing (14.6 x 25.7 um) had the neutralisation
devices in the pair's rows and the precharge in a row of its own above the latch; note 20 has
what the second drawing changed and why.

- XM1 and XM2 form a 2 x 2 common centroid in two rows: row 1 is DIP, XM1, CS, XM2, DIN and row 2
  is its mirror image. A shorted dummy island (gate, source and drain on AVSS) closes each end of
  both rows. The AVSS pillar runs through the dummies' inner regions, and their outer regions are
  tied through li alone.
- Row 1's gates are contacted below it and row 2's above it. Each input has one bus near its row
  and one far from it (INN near row 1, INP near row 2), every bus runs from its input's met3
  pillar to the outermost gate across the axis, every gate stub is as long as the far one, and
  both pillars have the same length. INN's pillar stands on DIP's side and INP's on DIN's side.
  AVSS met2 lies between each row and its near bus, and AVSS met2 and met3 cover both substrate
  taps beyond the pillars' ends.
- Each integration node has a met1 spine beside the pair, from the top of row 1 to the lower part
  of row 2. Row 1's drain joins it straight out and row 2's drain through a track that crosses
  the axis. From the top of row 2's drain a met1 riser climbs straight to the node's release gate,
  since the latch is mirrored so that XMR1 stands over DIP's drain. The drain's li carries the
  node between the track and the riser.
- The precharge devices sit in n-wells of their own between the tail and the spines, each drain
  against its spine and each gate on the tail's CLK_I track, which is all of CLK_I. Outside each
  spine the trim bank stands at row 1 and the neutralisation capacitor at row 2. Each bank has its
  15 units on two poly columns over eight strips, with one gate bar contacted at the spine.

![The drawn core](core_layout.png)

- Symptom: the first drawing moved the core's threshold from +0.18 mV (schematic) to +1.23 mV at
  tt (decision bench, `signoff sim signoff/core.toml decision --corner tt`, with and without
  `--schematic`).
- Cause: the inputs' couplings to CS and CLK_I were unequal. CS ran up the axis beside the
  longer gate stub of INP only (0.57 fF to INP, 0.37 fF to INN), and CLK_I ran up the axis past
  both input buses. Set equal by hand in a copy of the extracted netlist, the INP-CS coupling
  alone brought the threshold to +0.49 mV; in a later drawing, a CLK_I difference of 0.014 fF
  (0.734 against 0.720 fF) alone was worth 0.39 mV. The clock edge lands on the inputs just as
  the integration starts, so the threshold moves by about 30 mV per femtofarad of unequal CLK_I
  coupling. Without the shields beside row 2's tracks the threshold was +0.49 mV.
- Fix: the tail moved between the rows, the CLK_I pillars moved outside the banks, and the
  shields went in beside row 2's tracks. The threshold was then +0.25 mV at tt, +0.37 mV at ss and
  +0.18 mV at ff on the extracted core (`signoff run signoff/core.toml`), against +0.18, +0.14 and
  +0.18 mV on the schematic, and CLK_I still reached INN with 0.331 fF and INP with 0.319 fF. The
  second drawing couples CLK_I and CS alike to both inputs (note 20); its threshold is +0.25 mV at
  tt, +0.21 mV at ss and +0.18 mV at ff (same command).

The wiring capacitance of each net, summed over the extraction's capacitors (build/extracted/
core.spice from `signoff extract signoff/core.toml core`), for the first drawing as it stood with
0.42 x 0.27 um trim units and for the second, against the estimated loads that the schematic
carried until the core was drawn:

| net | first drawing | second drawing | of which to AVSS (second) | estimate removed |
|---|---|---|---|---|
| DIP | 8.65 fF | 5.76 fF | 3.15 fF | 2.0 fF (Cw_dip) |
| DIN | 8.67 fF | 5.75 fF | 3.12 fF | 2.0 fF (Cw_din) |
| INP | 5.57 fF | 5.14 fF | 2.80 fF | none in the core (lahtr's decks and the divider's assumption of 18 fF hold it) |
| INN | 5.54 fF | 5.14 fF | 2.78 fF | as INP |
| CS | 4.17 fF | 4.52 fF | 2.63 fF | 1.0 fF (Cw_cs) |
| VL | 1.51 fF | 1.57 fF | 0.05 fF | 1.0 fF (Cw_vl) |
| OUTP, OUTN | 2.96, 2.94 fF | 2.87, 2.89 fF | 1.07, 1.06 fF | none |
| CLK_I | 8.07 fF | 2.34 fF | 1.07 fF | (3 fF in the noise deck's estimate) |

Beside AVSS, DIP's largest couplings in the second drawing are to INN (0.54 fF, most of it the
pillar and the capacitor's plate beside the spine), AVDD (0.48 fF, the precharge well), CS
(0.43 fF), INP (0.32 fF) and DIN (0.28 fF). The trim bank's poly, row 2's drain with its track
across the axis, the riser and the capacitor's bottom plate make most of the rest.

- Symptom: on the extracted first drawing the trim step was 1.16 mV and the trim range 17.1 mV at
  tt (`signoff sim signoff/lahtr.toml trimdac --corner tt`), against limits of 1.5-2.5 mV and
  25 mV. The clock to out delay of the core was 0.97, 1.17 and 0.88 ns at tt, ss and ff (limit
  1.5 ns), against 0.78, 0.91 and 0.73 ns on the schematic.
- Cause, in three parts, each measured at tt with benches/trimdac.py run by hand on copies of that
  run's cells file:
  - The schematic already misses the range: with no wire loads it gives a step of 1.60 mV and a
    range of 23.3 mV (the same command with `--schematic`). The figures of 1.85 and 26.8 mV in
    the README's results come from the CI run before the neutralisation devices, whose
    capacitance on DIP and DIN now lowers the step.
  - The extraction counts part of each integration node's junction twice. Magic gives the first
    device whose source and drain share a node (the neutralisation device XMN2 on DIP, XMN1 on
    DIN) the node's whole diffusion, 4.50 um2 and 29.5 um, on its merged terminal, while the
    other devices keep their own shares: 7.7 um2 of junction on DIP in the simulated netlist
    against 4.8 um2 drawn. With that terminal set to its own region by hand the step is 1.28 mV
    and the range 18.9 mV.
  - The wiring: with the double count corrected and every wiring capacitor of the core removed,
    the step is 1.59 mV and the range 23.4 mV, as on the schematic. So the 8.2 fF on each
    integration node cost about a fifth of the step. The pair's drain regions were narrowed from
    0.40 to 0.34 um on the way (5.27 to 4.50 um2 of diffusion on DIP).
- Fix: the trim units were lengthened to 0.42 x 0.27 um, which gave a range of 27.9 mV and a
  mean step of 1.92 mV on the first drawing; the second drawing has 0.42 x 0.23 um units on
  shorter integration nodes (note 20).

## 19. Trim register of the design's own transistors
The kit-cell register (264 transistors, no junction areas) was replaced by 75 of the design's own
transistors: a pulse generator of four, five latches of seven, two sign-line inverters and eight
per magnitude bit for the decode. The pulse is charged from CLK_I through a PMOS gated by CLK, the
latches are cross-coupled pairs written through lvt NMOS pull-downs, and the decode holds every low
bit line through one path of one strength. The figures below are from the block's check deck
(`ngspice -b benches/blocks/trim_decode.sp`, tt; the other rows by hand in a copy with the
corner's `.lib` section, temperature and supply), schematic with estimated wire loads, each bit
line loaded by a real trim bank and 2 fF. The ss row is also the slow, cold crossing at 1.71 V.

| corner | decode_errors | late_change_errors | setup_ps | hold_ps | clk_fall_to_bits_ps | power_uw |
|---|---|---|---|---|---|---|
| tt 1.80 V 27 C | 0 | 0 | -84 | 175 | 531 | 5.85 |
| ss 1.71 V -20 C | 0 | 0 | -109 | 235 | 702 | 4.60 |
| ff 1.89 V 105 C | 0 | 0 | -67 | 144 | 438 | 8.89 |
| sf 1.71 V 105 C | 0 | 0 | -114 | 190 | 579 | 5.46 |
| fs 1.71 V -20 C | 0 | 0 | -71 | 182 | 570 | 5.25 |
| ff 1.71 V 105 C | 0 | 0 | -84 | 158 | 493 | 6.99 |

A negative setup means that the word may still change that long after CLK's fall. power_uw is the
block's own supply (0.21 uW at tt) plus the rise of its clock_gen's supply over a second clock_gen
without the block (5.64 uW at tt). The block adds 1.4 fF to the CLK pin and 0.5 fF to CLKB_I, and
takes 9.6 fC a cycle from CLK_I.

On the whole detector at tt (`signoff sim signoff/lahtr.toml BENCH --corner tt`, schematic):
trimlate 0 wrong decisions of 32 (also at ss, ff, sf and fs), trimdac mean step 1.856 mV, range
26.85 mV and first steps +1.670 and -1.647 mV, clock to flag 0.960 ns, power 159.8 uW, droop flag
delay 4.39 ns. The planted fault trim_register_rising_edge, rewritten for this netlist, gives 2 to
4 wrong decisions of 32 at each of the five corners (trimlate in a patched copy). A 10.3 ns
transient of the whole detector (a scratch deck like the delay fixture, the clock through 100 ohm,
FLAG into 2 fF, `rusage all`) takes 0.34 s of transient analysis with this register, 0.95-1.04 s
with the kit-cell register and 0.16 s with static bit lines (three runs each, this machine
shared).

clock_gen's own check deck, with the block on its lines: skew 12.5 ps at tt and at most 17.7 ps
(ss), against 12.3 ps without the block. CLK_I's fall (10-90 %) slows from 64 to 103 ps at tt,
because it also discharges the pulse. That edge starts the precharge and is not timed, but the
decision-memory and trim rows have not been rerun on it (48-sample benches).

Failures met on the way, each in an exploration deck (clock_gen, the block and two trim banks,
codes changing 1 ns after each fall, schematic) unless named:
- Symptom: a latch of an NMOS pass device, an inverter and a weak inverter never wrote a 1, its
  node stopping at 0.6-0.95 V. Cause: with 1 uA of load the pass device lifts its source only to
  0.96 V at tt and 0.75-0.77 V at ss and fs (operating point of one device), and a 0.42/1 NMOS
  keeper still sinks 47 uA at 0.75 V, near the 56 uA of a minimum PMOS. Fix: none for that form.
- Symptom: a transmission-gate latch with a 0.42/2 keeper wrote, but the block drew 14.3 uW at tt
  with a static code (11.4 uW with the gates taken off the pulse lines). Cause: a pulse generator
  of its own (NAND of CLK-derived lines and two inverters) and two pulse polarities. Fix: the pulse
  is charged from CLK_I, and only NMOS devices are written by it, so one polarity suffices.
- Symptom: a pulse made by a NOR of CLK and CLKB_I peaked at 1.3-1.5 V, and the writes failed at
  four of six corners with 1.0 um PMOS. Cause: two PMOS in series in a window of about 130 ps.
  Fix: the CLK_I-charged pulse, lvt write devices, and a slow tail through a 0.42/1 device.
- Symptom: with SB taken straight from the sign latch, its write at ss hung near 0.8 V and 0.6 V
  for about 1 ns. Cause: the latch node carried the four decode gates. Fix: S and SB come from two
  inverters after the latch.
- Symptom: trimdac at tt (`signoff sim signoff/lahtr.toml trimdac --corner tt`) gave -2.82 mV for
  code -1 and -4.50 mV for -2, against +1.72 mV for +1, whatever the previous code. Cause: NOR
  decode gates hold a low line through one or two devices depending on the sign, and the low lines
  bounce during integration by the trim units' channel current (BP3 -21 mV at code 0, -42 mV at
  code -1, in a whole-detector transient), which changes the units' effective capacitance. Fix:
  every low line is held either by one 0.70 device (the sign's) or by two 1.26 devices in series
  (T = 0), never both. With 0.64 the -1 step read 1.51 mV and with 0.72 1.74 mV. With 0.70 the
  first steps (+1/-1, trimdac at each corner) are 1.670/1.647 mV at tt, 1.389/1.366 at ss,
  1.998/2.022 at ff, 2.092/2.116 at sf and 1.295/1.272 at fs.

## 20. The second drawing: capacitors for the neutralisation, short integration nodes

With the first drawing extracted, the whole detector missed the row input_kick at ff and stood
outside several of its margins. Every figure here is from the extracted core, by `signoff sim signoff/lahtr.toml
BENCH --corner C` (the trim bench with `--samples 4`), unless it names another run.

- Symptom: 218.9 uW at tt against 179.5 uW on the schematic, a decision memory of 0.41-0.51 mV at
  tt, an input difference kept 300 ps into the integration of 0.86 at tt and 0.896 at ff (the row
  input_kick needs 0.9 at every corner), and clock to flag in 1.12 ns at tt and 1.37 ns at ss.
- Cause:
  - The MOS neutralisation devices: their channel forms once the far integration node has fallen
    below INP - Vth after each decision, so its charge is swung every cycle, and their junctions
    load DIP and DIN (Magic also hands the first of them the node's whole diffusion, note 18).
  - Each integration node carried 8.6 fF of wiring and CLK_I 8.1 fF (table in note 18). Both
    spines ran 19 um, from row 1 to the precharge row above the latch, and CLK_I reached the
    precharge through pillars around the banks.
  - OUTP and OUTN coupled 0.025 and 0.017 fF to INN but 0.001-0.002 fF to INP, so each decision's
    output swing kicked one input. Magic couples two lines on one plane however far apart when
    nothing on that plane lies between them, and the outputs' met3 pillars saw the top of an input
    pillar. An early state of the second drawing had the same couplings, and a copy of it without
    the input pillars had none. In that state row 1's near bus also saw CLK_I's track across the
    row, as in the first drawing, where INN had 0.012 fF more of CLK_I than INP.
  - The wiring added same-side coupling (INP-DIP 0.46 fF against INP-DIN 0.35 fF) that the
    neutralisation had to cancel as well.
- Fix:
  - XMN1 and XMN2 are the kit's MIM capacitors (sky130_fd_pr__cap_mim_m3_1), top plate on the
    input and bottom plate on the opposite integration node, drawn outside the spines beside row 2
    with each bottom plate 1.2 um clear of the input pillars (capm.2b). The input pillars swapped
    sides, so the pillar beside each spine is the opposite input and its coupling adds to the
    neutralisation.
  - The latch was mirrored so that each release gate stands over its node's drain in row 2, and
    the spines now run only from row 1 to row 2 (5 um). The precharge devices moved into wells of
    their own between the tail and the spines, on the tail's CLK_I track. Each trim bank has two
    long poly columns instead of four short ones, and the AVSS pillar moved from beside the spines
    to the dummies' inner regions.
  - AVSS met2 between each pair row and its near bus, and AVSS met2 and met3 over both substrate
    taps, end the long couplings on one plane. Every gate stub is as long as the far one.
  - The trim units are 0.42 x 0.23 um (circuits/trim_array.spice and UNIT in layout/core.py).

| figure | first drawing | second drawing | bench |
|---|---|---|---|
| power at tt | 218.9 uW | 185.5 uW | power |
| decision memory at tt, 4 samples | 0.41-0.51 mV | 0.15-0.16 mV | trim |
| residual after trim at tt, 4 samples | 0.26-0.52 mV | 0.15-0.73 mV | trim |
| kept difference at tt, ss, ff | 0.86, 0.93, 0.896 | 1.07, 1.16, 0.92 | delay |
| kept difference at sf, fs | not run | 1.07, 0.96 | delay |
| clock to flag at tt, ss, ff | 1.12, 1.37, 1.01 ns | 1.10, 1.31, 0.96 ns | delay |
| clock to flag at sf, fs | not run, 1.24 ns | 1.14, 1.20 ns | delay |
| trim range and mean step at tt | 27.9, 1.92 mV | 28.0, 1.95 mV | trimdac |
| first steps (+1, -1) at tt | 1.74, 1.96 mV | 1.78, 1.78 mV | trimdac |
| first steps (+1, -1) at ff, sf (105 C) | not run | 2.12, 2.16 and 2.29, 2.36 mV | trimdac |

On the core alone (`signoff run signoff/core.toml`) clock to out is 0.95, 1.09 and 0.87 ns at tt,
ss and ff and the area 240 um2 (375 um2 before). The couplings that the first drawing had unequal
are now, in fF:

| pair of couplings | first drawing | second drawing |
|---|---|---|
| OUTP to INP, INN | 0.001, 0.025 | 0.000, 0.001 |
| OUTN to INP, INN | 0.002, 0.017 | 0.000, 0.001 |
| OUTP to DIP, DIN | 0.189, 0.179 | 0.029, 0.026 |
| OUTN to DIP, DIN | 0.137, 0.164 | 0.022, 0.029 |
| CLK_I to INP, INN | 0.320, 0.332 | 0.144, 0.144 |
| CS to INP, INN | 0.298, 0.300 | 0.254, 0.254 |

The capacitor's side was chosen by the kept difference, which is lowest at ff and must stay
above 0.9 there, and by the memory, which rises with the capacitor:

| side | kept difference at tt, ss, ff | memory at tt, 4 samples |
|---|---|---|
| 1.00 um | 0.982, 1.056, 0.856 | 0.09-0.10 mV |
| 1.10 um | 1.036, 1.121, 0.898 | 0.12-0.14 mV |
| 1.15 um | 1.065, 1.156, 0.920 | 0.15-0.16 mV |
| 1.22 um | 1.108, 1.207, 0.953 | 0.16-0.20 mV |

1.15 um was kept. At tt the kept difference is then above 1.05, the value we aimed at, because
the spread over the corners is wider than the capacitor's own 11 %.

- Most of the memory comes from the capacitor itself. With every wiring capacitor removed from
  the core in copies of the trim run's cells files (benches/trim.py run by hand on samples 1-3),
  it was still 0.12-0.13 mV at 1.15 um. The MOS device that it replaced gave 0.02 mV on the
  schematic (note 14); we have not measured why the two differ.
- INP-DIP (0.325 fF) and INN-DIN (0.353 fF) still differ, from the near and far buses above
  row 2; set equal by hand in the same copies they took the memory down by 0.017 mV. The memory
  at ss is 0.32-0.34 mV (same bench at ss).
- The decision bench (benches/decision.py) imported the bisection that note 17's interpolation had
  replaced, so core_decision could not run. It now carries its own bisection from above, with the
  same bracket and resolution (0.05 mV).

## 21. Offset ranked by device group: the latch over its budget
- Symptom: on the first landing's circuits, with each group's mismatch alone on the nominal netlist (`make offset-ranking`,
  schematic, 48 samples at tt), the latch referred line is 2.91 mV (latch PMOS 2.59, release
  devices 1.32, latch NMOS 0.15 mV) against its 1.5 mV budget; the input pair is 2.80 mV (budget
  3.2) and the divider units 1.73 mV (budget 1.8). The offset sigma with every draw, 4.71 mV,
  meets the 8 mV row and the 5 mV stretch row.
- Cause, in part: the latch PMOS pair (2 x 0.35, about 7.0 mV sigma each, 9.9 mV for their
  difference) reaches the input divided by about 3.8, and the release pair (about 8.2 mV for
  their difference) by about 6.2, where the budget assumed a first-stage gain of 6 or more for the
  whole latch (note 5).
- Fix: none was needed in the end. The method was checked first: every draw at once on the
  nominal netlist gave +2.664 mV for seed 1, the mismatch netlist itself +2.680 mV (CI's trim
  sample 1: +2.68 mV). After the neutralisation (note 13), the SR latch's input inverters (note 14)
  and the second drawing (note 20), the same ranking gives the latch referred line 1.35 mV (latch
  PMOS 1.03, release devices 0.88, latch NMOS 0.04 mV), inside its 1.5 mV, the input pair 3.06 mV
  and the divider 1.36 mV; every draw at once 3.68 mV (`make offset-ranking`, schematic of the
  drawn core without its wiring, 48 samples at tt, doc/offset_ranking.md). The neutralised pair
  keeps its input difference through the integration, so the first stage's gain in front of the
  latch is higher than before.

## 22. The inputs' common-mode dip: three attempts
- Symptom: the delay bench's cm_dip_mv, the largest fall of INP or INN within 1 ns of the clock
  edge, is 265 mV at tt and 244 mV at ss on the schematic (`signoff sim signoff/lahtr.toml delay
  --corner tt --schematic`, and ss), 245 and 225 mV on the extracted core, against the 20 % of the
  pair's overdrive (about 30 mV) that the plan's budget allows. Clock to flag is met with it:
  0.97 and 1.16 ns on the schematic, 1.12 and 1.37 ns extracted, against 1.5 ns.
- Cause: two parts. The pair's gate charge as the tail turns on (about 170 mV, the first
  landing's whole dip), and, since the neutralisation, the integration nodes' fall reaching both
  inputs through the neutralisation devices as well as the pair's own overlap, as common mode.
- Attempt 1, the neutralisation itself (note 13): the dip grew from 176 to 264 mV at tt, while
  the input difference is now kept (diff_kept_300ps 1.06) and clock to flag fell at ss.
- Attempt 2, a 3.9 fF MIM capacitor from CLK_I to each input, to put back the charge the tail
  draws: 216 mV at tt and 168 mV at ss, but clock to flag at ss rose from 1.16 to 1.28 ns, and
  the kick landing on the inputs with the edge made diff_kept_300ps read 1.76 and 2.32. Not kept.
- Attempt 3, a smaller pair (5.6 x 0.36 um, two thirds of the gate area): 245 and 222 mV, clock
  to flag 0.95 and 1.15 ns, at a pair offset about 22 % higher (by the offset ranking's pair
  figure), which would leave the 5 mV stretch row of offset sigma without margin. Not kept.
- Open (pending cm_dip_budget): the dip is common mode, arrives alike on both inputs through the
  replica network, and its cost, a slower integration, is inside the clock-to-flag row at every
  corner.

## 23. The kept input difference depended on the time grid
- Symptom: diff_kept_300ps at ff read 0.920 in CI's run, 0.912 with the delay bench's test
  transients at a 20 ps largest step, 0.872 at 10 ps and 0.865 at 5 ps (extracted core, 1.15 um
  capacitors, `signoff sim signoff/lahtr.toml delay --corner ff` with the step changed); at tt
  1.065, 1.005, 0.971. The project's row input_kick (0.9) had passed on the coarse grid alone.
  Clock to flag moved by 0.01 ns at most (1.098, 1.086, 1.084 ns at tt).
- Cause: the kept difference reads the inputs 10 ps before CLK_I rises and 300 ps after, inside
  the fast common-mode kick of the tail's turn-on, where a 50 ps grid interpolates poorly. The
  testbench's default step had also gone from 20 ps to 50 ps when the thresholds moved to the
  latch's margin, whose own probes are converged at 50 ps (note 17).
- Fix: the delay bench's two test transients run at 10 ps, and the testbench's other runs
  (ripple, trimlate) are back at 20 ps. With the converged figure the 1.15 um capacitors miss 0.9
  at ff, and the capacitor size trades the kept difference at ff against the decision memory at
  ss (extracted core, `signoff sim ... delay` and `trim --samples 8`):

  | capacitor side | diff_kept_300ps at ff | memory_mv at ss, 8 samples |
  |---|---|---|
  | 1.15 um | 0.865 (5 ps grid) | 0.28-0.34 (48 samples, CI run) |
  | 1.24 um | 0.913 | 0.39-0.44 |
  | 1.30 um | 0.941 | 0.46-0.52 |

  1.24 um meets both rows. At the crossings the kept difference is then 0.937 at worst (fs, cold,
  low passives, schematic), where the 1.15 um capacitors gave 0.895.
- Afterwards the ripple bench's 26 runs of 21 decisions went back to a 50 ps grid, the grid of the
  thresholds they are judged against: at ss it gives 0 wrong decisions of 252 and a least margin of
  25.6 ps, against 0 and 26.3 ps at 20 ps, for 71 s of CPU instead of 120 s (`signoff sim
  signoff/lahtr.toml ripple --corner ss`, extracted core). trimlate, whose TRIM edges fall 50 ps
  from a clock edge, stays at 20 ps.

## 24. The trim register stopped writing a 1 at fs, cold
- Symptom: the model bench at fs could not measure a delay: with code -8 held on the pins for three
  decisions, the detector decided as at code 0 (extracted core, `signoff sim signoff/lahtr.toml model
  --corner fs`, then a short script on its run folder). BP3 stayed at AVSS; a code reached through a
  change of bit 0 (from -9) was right, so thresholds measured by the usual plans looked normal.
- Cause: the two split bits put two more latches on the write pulse. The pulse's peak fell from
  1.46 V to 1.32 V at fs, and the stack of a latch could no longer pull QB down against its PMOS: a
  bit that had to be written to 1 kept the level of the operating point.
- Fix: the pulse PMOS from 1.68 to 2.8 um (peak 1.42 V at fs); wider gave little more, because
  CLK_I's fall ends the pulse. The register's check deck then decodes every code with no error at
  the typical corner and at ss, ff, sf and fs crossings (`tools/crossings.py --benches trim_decode`,
  seven conditions, schematic).

## 25. The split state sits off half a step at ss and ff
- Symptom: the state (-1, "n") lies 0.501 of the step from code 0 towards +1 at tt, 0.574 at ss and
  0.459 at ff; (3, "n") 0.521, 0.580 and 0.501 between 4 and 5 (extracted core, thresholds to a
  0.1 mV bracket). The bare devices' switched capacitance is 1.497-1.500 times the unit's.
- Cause: not the layout (the schematic core gives the same at ss). The 0.63 to 0.42 ratio falls to
  1.42-1.47 below 0.7 V of gate voltage, where the integration nodes end at ff. At m = 0 the split
  state also mixes the two banks, whose steps differ (at sf the DIP bank's steps do not grow).
- Fix: none in the circuit. The model carries each bank's split size (R_N, R_P, fitted at each
  corner) and CAL's residual is judged around the fitted model at every corner and on transistors.
  A judged split state needs a bracket of 0.2 mV or less, not the detector's default 1 mV.

## 26. A bank whose steps do not grow
- Symptom: the model bench at sf stopped with "fifteen units shift 14.997 times one unit".
- Cause: the removal law g ln(1/(1 - x n)) only gives steps that grow. At sf the DIP bank's
  fifteen units shift 15.0 times its first one.
- Fix: the fit allows a negative x with a negative g, the same equation with steps that shrink or
  stay equal (sf's DIP bank fits x = -3e-5). model_trip at sf is 0.50 mV.

## 27. One co-simulation per process
- Symptom: a second transient of a deck with a d_cosim instance failed with "mismatched
  XSPICE/co-simulator input counts: 2/0"; outputs of the Verilog stayed at 0 when its source had no
  timescale.
- Cause: Icarus's simulation library is not restarted by a new transient in the same process, and
  without a timescale the Verilog's delays are read in seconds.
- Fix: the CAL bench runs the search in one transient, then measures its code's threshold on the
  plain testbench deck, and checks that both decks drew the same mismatch (every device's value).
  benches/cal/cal_cosim.sv sets a 1 ps timescale.

## 28. CAL's last decision and the decision memory
- Symptom: around the model, CAL's residual passed 1.5 mV at sf (logic bench, `signoff sim
  signoff/lahtr.toml logic`): with the split step reading the second decision on the split state,
  18 failed checks over wide parameter ranges, residuals 1.51-1.73 mV.
- Cause: a decision's level is the trip plus memory/2 after a 0 and minus memory/2 after a 1, and
  the residual is judged from above (after a 0). The split decision's own predecessor decides which
  of the two levels it meets, so the split point moved by the memory (up to 0.44 mV at ss, -0.25 to
  +0.17 mV at sf over 48 samples), on top of half a step (up to 2.4 mV at sf) and the split unit's
  error (R_P 1.41 at sf, 0.27 mV).
- Attempt 1: read the second decision on the split state only (as first built): the failures above.
- Attempt 2: hold the split state one cycle more and answer D2 | D3 (if D2 is 0, D3 followed a 0).
  Right for a memory of 0 or more; with per-corner parameter sets (each bank's fit, memory from the
  48 samples widened by 0.1 mV) it left 44 failed checks, all at sf with memory -0.35 mV, worst
  1.74 mV.
- Attempt 3, kept: one decision on a plain code at least two steps below the rail's side of the
  bracket, which surely decides 0, then the split state for three decisions D1, D2, D3; the answer
  is D1 ? (D2 | D3) : D2. D1 follows a 0 but carries the change's kick, so it is trusted only where
  it is 0 or where a later decision confirms it. The logic bench then has no failed check over 6050
  cases; the worst residual is 1.178 (tt), 1.030 (ss), 1.421 (ff), 1.496 (sf) and 0.935 mV (fs).
  The search takes 20 rising edges. The sf figure is 0.004 mV inside the limit: the steps at the
  top codes of the DIN bank at sf (2.6-2.8 mV) leave almost no room, and a smaller step there would
  cost trim range.

## 29. The search through the stock flow
- Symptom: the first routed search missed setup at the slow corner by 1.36 ns (ss, 100 C, 1.60 V,
  5% derate; `signoff sim signoff/lahtr.toml flow`). Hold (+0.24 ns) and routing (0 violations)
  were met.
- Cause: TRIM_ARRAY left through a select and a mux after the registers and had half a cycle to
  reach the analog register at CLK's fall, behind a clock tree of 0.57-0.63 ns. The TRIM and
  TRIM_SEL pins passed straight through to it, and FLAG (valid 1.5 ns after the rise) reached the
  next code through about nine gates.
- Attempt 1, TRIM_ARRAY from its own register, the pins' word taken at a rising edge, the next
  state worked out for both values of FLAG and FLAG choosing last: -0.725 ns, then with the step
  ends worked out a cycle ahead -0.447 ns (the state decode before the word's choice).
- Attempt 2, a one-hot state with a busy flag and TRIM_ARRAY's next word worked out beside the
  search: -0.122 ns, now on the outputs to the trim register (clock tree 0.83 ns, a reset
  flip-flop's 0.82 ns and the output buffer against the half cycle).
- Attempt 3, those outputs from plain flip-flops that reset at a rising edge: -0.062 ns, on the
  whole-cycle paths from the magnitude register through the step-end adders; a larger setup margin
  for the flow's repair gave -0.119 ns with another placement. The path ran through two half
  adders and five gates behind a reset flip-flop's 0.98 ns (2.7 ns of logic against 2.64 ns).
- Fix: the step-end adders in a stage of their own. Every step that reads its outcomes lasts at
  least three edges, and its registers stand from its first. The sums (the kept magnitude's word,
  the low code, the split code and the split state's answer, for each value of the decision) are
  now loaded at its second edge, and the outcomes, a choice by state alone, at its third. This
  costs 32 flip-flops and gives the same words at the same edges. The logic bench still finds 0
  failures in 6050 cases with a worst residual of 1.496 mV, and the planted fault
  split_zero_same_side still gives 4000 failures.
- The whole-cycle paths then met, and the worst path became the half cycle to the trim register
  (+0.022 ns), behind a clock tree that the larger die had lengthened. With the utilisation raised
  from 35 % to 50 % (die 110 x 110 um) the setup slack is +0.034 ns at ss_100C_1v60, hold +0.214 ns,
  with 0 violations and 557 cells. The flow's repair after global routing takes 8 s instead of
  106 s, and the flow 319 s of CPU (`signoff sim signoff/lahtr.toml flow`). That half cycle is the
  clock tree's 0.85 ns, the flip-flop's 0.71 ns and the output buffer's 0.21 ns against 1.8 ns.
- Flow facts met on the way: ORFS hands the SDC's
  period to ABC unconverted (4.0 read as 4 ps), so synthesis maps for speed whatever the SDC says;
  pin access is about half the flow's CPU and runs twice; a fixed 60 x 60 um die overflowed after
  resizing (DPL-0036), so the die is set by utilisation (50 %); the kit has no slow Liberty at
  1.71 V, so the slow corner is ss_100C_1v60, below the supply's range.

## 30. A threshold read at the midpoint of a narrow bracket
- Symptom: decision_memory missed in CI's run at fs, sample 39 (0.633 mV), with 0.57 and 0.63 mV
  at tt samples 1 and 4 and -0.23 mV at fs sample 41, where the other samples lay at 0.16-0.23 mV.
  Code 0's threshold of tt sample 1 read 941.400 mV, exactly between two probes.
- Cause: a probe at 941.0 mV lay almost on the threshold, and its latch regenerated to only 24 mV
  in the window. At the instant before the other probe saturated, its margin still carried the
  first stage's early imbalance of the wrong sign, so the interpolation fell back to the midpoint
  of the 0.8 mV bracket, 0.4 mV off; the memory is the difference of two such thresholds. Run
  outside signoff (no start-up file), the same sample never met such a probe.
- Fix: the interpolation reads the first later instant where the two margins have opposite signs,
  which puts the crossing next to the slow probe (941.007 mV). Memory of tt sample 1 is then
  0.207 mV, and all 48 samples at fs lie at 0.163-0.206 mV (`signoff sim signoff/lahtr.toml trim
  --corner fs --samples 48`). A test in tests/test_search.py holds the case.

## 31. CI over its CPU budget
- Symptom: the first whole CI run of this step took 78 core-minutes (`.ci/run` in a clean clone,
  empty HOME, 8 cores, signoff's default of one process a core), against the 60 it is held to.
- Cause: the model bench at five corners and again under its fault, the CAL bench, the flow and
  the logic bench added some 17 core-minutes, the ripple bench's 20 ps grid doubled its cost, and
  with eight processes at once each run's CPU grew: the 240 trim samples took 1939 s of their own
  CPU, 1559 s with four processes and 1473 s with two.
- Fix: the ripple bench on the thresholds' 50 ps grid (note 23) and the sign-off on two processes:
  58.9 core-minutes in 1823 s of wall time, every figure equal to the four-process run's. The run
  after note 29's fix took 56.8 core-minutes in 1749 s, its trim samples 1348 s.

## 32. The trim register lost a written 1 at fs
- Symptom: with the register set to the opposite word by an initial condition, the first fall did
  not always take the word on the pins. The trimwrite bench
  (`signoff sim signoff/lahtr.toml trimwrite --corner fs --samples 48`, 0.64 um latch PMOS; in this
  note's signoff runs the register is schematic and the core extracted) lost a written 1 on 2 of 48
  samples at fs (sample 21 bit 3 of 1111111 and of 0100000, sample 8 bit 1 of 0001000). In the
  bench's first form (a fixed 20 ps step and a tenth word) it lost words on 32 of 48 with `--at
  temp=105`, and on some at fs, 105 C, 1.89 V. Every threshold bench had missed it, since each holds
  its code on the pins from time zero and the operating point leaves each latch near its midpoint.
  CAL on transistors at fs (`signoff sim signoff/lahtr.toml cal --corner fs --samples 48`) then
  ended at -8 on sample 21 with the register still at 0, 6.83 mV from the target.
- Cause: a 1 is written by the pass device lifting Q against XMNA while the stack pulls the loaded
  QB down against XMPB. On sample 21 at fs, 105 C (a 10 ps step) PULSE peaked at 1.45 V, Q rose only
  to 0.56 V and QB fell only to 0.72 V, and the latch fell back when the pulse ended. QB carries
  the decode's gates (bit 3: 2.9 um) as well as the latch's own.
- Attempts, each scored by the samples of 48 that lost a word with AVDD lowered to 1.40 V as a
  stress (fs -20 C / sf -20 C / fs 105 C, 20 ps step):
  - XMPB 0.42/0.15 alone: 20 / 5 / 10. Kept.
  - with XMNA 0.42/0.3 as well: samples lost words at fs, 105 C already at 1.50 and 1.55 V, where
    XMPB alone lost none. The longer XMNA adds gate capacitance on QB.
  - XMPB and XMNA both 0.42/0.3: every 0 lost at fs, 105 C, 1.71 V. QB then rises too slowly after
    a 0 is written, and XMPA restores Q when the pulse ends.
  - XMPB 0.42 with the stack widened to 0.84: 41 / 44 / 18. The wider stack loads PULSE.
  - XMPB 0.42 with the stack at 0.42: 48 / 0 at the cold crossings.
  - XMPB 0.42 and a read inverter from Q driving the decode, so that QB carries the latch alone:
    32 / 9 / 5, the 0s now lost at fs cold. With XMPB at 0.64 and the inverter: 34 / 10 / 41.
  - XMPB 0.42 with the pulse's hold-down NMOS at 0.42/0.5: 31 / 23 at the cold crossings.
- Fix: XMPB 0.42/0.15 in every latch. The trimwrite bench then loses no word on any of 48 samples at
  each of the five corners and at every process corner at -20 and 105 C with 1.71 and 1.89 V
  (`signoff sim signoff/lahtr.toml trimwrite --corner tt,ss,ff,sf,fs --at temp=-20,105 --at
  vdd=1.71,1.89 --samples 48`, 960 runs). Below the supply range (20 ps step) it holds to 1.55 V at
  fs, -20 C (one sample of 48 lost two words at 1.50 V), to 1.50 V at fs, 105 C and at sf, -20 C,
  and loses words at 1.40 V. CAL on transistors over 48 samples ends with the register at CAL's code on every
  sample, worst residual 0.77 mV at fs and 1.15 mV at sf (`signoff sim signoff/lahtr.toml cal
  --corner fs,sf --samples 48`). The register's check deck at tt and the fourteen crossings
  (`tools/crossings.py --benches trim_decode`, nominal devices) decodes every code: setup -79 ps
  and hold 199 ps at tt (-84 and 175 before), at most -40 ps (fs, 105 C, 1.89 V) and 266 ps (ss
  cold); the split pins -87 and 182 ps at tt, at most -54 and 245 ps. The hold grew because a 0's
  QB now rises through the narrower PMOS. The block's power at tt is 7.91 uW (7.87 before).
- The bench's step: its transient follows the truncation error with trtol = 2 and a 100 ps bound
  (740 time points, 1.3 s a run). Against a fixed 5 ps step (8252 points, 9.6 s), on 96 samples of the
  mended register at fs and 1.45 V (both temperature ends) where 10 lost a word, it disagreed on 6 samples and a fixed 20 ps step on 3, each time
  by losing more words, never fewer. The default truncation control with a 50 or 100 ps bound passed
  sample 21 of the 0.64 um latch at fs, which a 5 ps step fails.
- In CI's run after the fix (`.ci/run` in a clean clone, both configurations SIGNOFF PASS) the
  decision memory rose by up to 0.04 mV at each corner (worst 0.456 mV at ss, against 0.5), the
  worst residual after trim at sf went from 1.13 to 1.17 mV, and the trimwrite bench's 48 samples
  took 121 s of CPU.
