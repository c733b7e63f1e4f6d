# Lahtr design notes

Each design failure met, as symptom, cause and fix. Figures are from the schematic (no block is
drawn yet) with estimated wire loads, unless a note says otherwise; each names the run that gave it.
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
  gate of trim_decode, 4 in the bench's flag register) draw their mismatch into their own model
  card (toxe, vth0, voff), not into delvto. An `altermod` of those three values on the nominal
  netlist did not give the mismatch netlist's device back (threshold at the operating point
  0.7239 V against 0.7210 V, tt seed 1, a dev run), so the ranking leaves them nominal; the
  all-groups check (note 13) bounds what they add.
- The first crossings run counted the trim_decode deck's `Error: measure ... out of interval` lines
  as failures. The deck expects them (an output that does not move has no crossing and counts as
  settled) and judges its measures itself, so tools/crossings.py no longer fails a run on them.

## 12. CI takes 83 minutes, not 30 (DR-9; pending trim_search_cost)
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
- Open (pending trim_search_cost). The next attempts: fewer transients a sample (the memory
  approach from below measured on 12 samples a corner, not 48, if the trim rows allow it), and a
  shorter transient (the first decision's 2.7 ns settling shared between plans).

## 13. Offset ranked by device group: the latch over its budget
- Symptom: with each group's mismatch alone on the nominal netlist (`make offset-ranking`,
  schematic, 48 samples at tt), the latch referred line is 2.91 mV (latch PMOS 2.59, release
  devices 1.32, latch NMOS 0.15 mV) against its 1.5 mV budget; the input pair is 2.80 mV (budget
  3.2) and the divider units 1.73 mV (budget 1.8). The offset sigma with every draw, 4.71 mV,
  meets the 8 mV row and the 5 mV stretch row.
- Cause, in part: the latch PMOS pair (2 x 0.35, about 7.0 mV sigma each, 9.9 mV for their
  difference) reaches the input divided by about 3.8, and the release pair (about 8.2 mV for
  their difference) by about 6.2, where the budget assumed a first-stage gain of 6 or more for the
  whole latch (note 5).
- Fix: open. The method was checked first: every draw at once on the nominal netlist gives
  +2.664 mV for seed 1, the mismatch netlist itself +2.680 mV (CI's trim sample 1: +2.68 mV).

