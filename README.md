# Lahtr

Lahtr is a clocked supply-droop detector IP on SKY130 (1.8 V devices). It watches a processor's
1.8 V core rail and raises a registered FLAG within two 250 MHz cycles of the rail falling through
a trimmed 1.70 V threshold, and holds that trip point while the logic beside it shakes its own
supply. The rail is divided by 0.55 and filtered (about 1 ns), and compared once per clock cycle
with a 0.935 V reference by a double-tail latched comparator. Its offset is trimmed by switching
MOS capacitors off the comparator's integration nodes (removal polarity: code 0 = every unit on),
behind a replica of the divider's RC network on the reference input.

Every analog block is on transistors. The comparator core is drawn (layout/core.py) and every row
is judged on its extraction; the other blocks are schematics with estimated wire loads. Beside the
analog macro, a start-up trim search (CAL, rtl/lahtr_cal.sv) finds the trim code by itself and goes
through the kit's OpenROAD flow (flow/), and a real-number SystemVerilog model (model/lahtr.sv) is
fitted to the transistors at every corner. The datasheet for a user of the IP is
[doc/datasheet.md](doc/datasheet.md); `signoff/pending` lists all that is not met.

## Block diagram

```
            2 ohm      +-----------+  INP  +------------------------------------------+
 rail  ---/\/\--VSENSE-| divider   |------>| core (drawn)                             |
                       | 9+11 x 5k |       |  first_stage: pair, neutralisation caps, |  OUTN  +------------+
                       | + filter  |       |     clocked tail, precharge -> DIP, DIN  |------->| sr_latch   |--> FLAG
 VREF  ----------------| ref_filter|------>|  trim_array x2 on DIP and DIN            |  OUTP  | inverters, |
                       | (replica) |  INN  |  latch: cross-coupled, PMOS tail         |------->| NAND latch |
                       +-----------+       +------------------------------------------+        +------------+
                                              ^ CLK_I, CLKB_I          ^ BP[3:0], BN[3:0], SP, SN
 CLK ------------------------------------> clock_gen --CLK_I--> trim_decode <-- TRIM[4:0], SPLITP, SPLITN
  |                                                              (pulsed latches on CLK's fall,    ^
  +------------------------------------------------------------->  decoded)                          |
  |                                                                                                  |
  +--> lahtr_cal (CAL logic, sky130_fd_sc_hd) <-- FLAG, CAL, RST_N, TRIM_SEL, TRIM pins -------------+
                                              --> CAL_CODE, CAL_DONE
```

Blocks, one file each in `circuits/`: `divider`, `ref_filter`, `clock_gen`, `sr_latch`,
`trim_decode` and the drawn `core` are the leaf blocks of the sign-off; `core.spice` holds
`first_stage`, `latch` and two `trim_array` banks, and `lahtr.spice` is the top. Each device's size
and its reason stand beside it.

## Ports of `lahtr`

| port | dir | level | meaning |
|---|---|---|---|
| VSENSE | in | 1.6-1.95 V | sensed core rail (benches: through 2 ohm with real edges) |
| VREF | in | 0.935 V | reference; the benches drive it from 50 ohm, and the offset figures hold for a source of that order |
| CLK | in | AVDD CMOS, 250 MHz, 50% | a decision on each rising edge; the benches drive it with 60 ps edges through 100 ohm |
| TRIM4..TRIM0 | in | AVDD CMOS | sign-magnitude trim code k = -15..+15, TRIM4 = sign (1 = negative); taken at CLK's falling edge and acting from the next rising edge |
| SPLITP, SPLITN | in | AVDD CMOS | CAL only: 1 removes the split unit (1.5 units) of the DIP (DIN) bank; taken with TRIM; 0 in normal use |
| FLAG | out | AVDD CMOS | 1 = rail below the threshold; valid 1.5 ns after CLK rises at 5 mV overdrive, later at smaller overdrive; held until the next decision; high from power-up until the first decision when AVDD ramps in 1 us (powerup bench, typical), while a faster ramp can leave it low during the ramp |
| AVDD, AVSS | supply | 1.71-1.89 V | analog supply and ground |

TRIM timing, from the register's check deck (benches/blocks/trim_decode.sp, schematic): setup -79 ps
and hold 199 ps against CLK's falling edge at tt, at most -40 ps and 266 ps over the fourteen
crossings (fs at 105 C and 1.89 V, ss cold; `tools/crossings.py --benches trim_decode`); the split
pins -87 and 182 ps at tt, at most -54 and 245 ps. A negative setup means the word may still change
that long after the edge. A code k moves the threshold by about +k x 1.8 mV at the comparator
(3.3 mV at the rail): a positive code raises the trip point. The bank on DIN (reference side) loses
units for a positive code, the bank on DIP (rail side) for a negative one, so a part whose threshold
lies above 1.70 V needs a negative code. The register may hold any code at power-up; the first
falling edge of CLK replaces it with the word on the pins, whatever the register held (the trimwrite
bench).

## Design

- **Neutralised first stage.** A MIM capacitor of 1.24 um square couples each input to the
  opposite integration node. As the nodes part during the integration, the pair's gate-drain
  capacitance would pull the input of the side that falls first, and a third of the input
  difference was lost in the first 300 ps; with the capacitors the difference is kept. The same
  path carried the previous decision's kick into the next one, and its cancellation took the
  decision memory at ss from -0.61 mV to under 0.5 mV. The size trades the kept difference at ff
  against the memory at ss (doc/design-notes.md, note 23).
- **Output latch.** The comparator outputs drive two equal inverters, whose load does not depend
  on the state held, and a NAND latch behind them. Q is coupled to AVDD by a 9.7 fF MIM capacitor
  and QB's pull-down is the strong side, so FLAG comes up high (the safe side) when AVDD ramps in
  1 us. A faster ramp is not covered.
- **Trim register.** One short pulse after each falling edge of CLK, charged from CLK_I through a
  PMOS gated by CLK, writes seven cross-coupled latches (five TRIM bits, two split bits) through
  NMOS pull-downs. It cannot form at a rising edge, where CLK_I is still low. A 1 is written by
  the pass device lifting Q while a stack pulls QB down, so QB's PMOS is of minimum width: with
  0.64 um a written 1 was lost at fs (doc/design-notes.md, note 32). Each magnitude bit
  drives its two lines from a shared pull-up, and every low line is held through one path of the
  same strength at every code. The block has 93 transistors.
- **Trim units.** 0.42 x 0.23 um single-finger NMOS gates, binary 1:2:4:8 on each node, and one
  split unit of 0.63 x 0.23 um (1.5 units) on each node, on at every code, removed only during
  CAL's last decision.
- **Start-up trim search.** CAL (rtl/lahtr_cal.sv) holds the trim array, searches sign and
  magnitude by successive approximation through the divider with the rail held at 1.70 V, and ends
  with one decision at the state half-way between its last two codes (one code less with the split
  unit removed), which tells which of the two is nearer. Each code is launched at a rising edge and
  read on the second decision after it, so the change's kick never reaches a read decision. The
  datasheet has the sequence and the ports.
- **Model.** model/lahtr.sv has the macro's ports (VSENSE, VREF and AVDD as reals) and reads like
  its equations: the trip level VREF + offset + gN ln(1/(1 - xN nN)) - gP ln(1/(1 - xP nP)) with nN,
  nP the units removed from each node (split units included), a supply term, the decision memory
  and the kick of a code change, the input filter, the register's latency and the decision delay.
  benches/model.py fits it on the transistors at each corner and judges it where the fit did not
  look.

The design has no feedback amplifier and no self-biased block: the comparator is clocked and
dynamic, the divider and the replica are passive, and the clock buffers and logic are static CMOS.
No linear loop's phase margin can be judged and no bias circuit needs starting, so no stability
and no start-up rows apply. The power-up state of FLAG is shown by the powerup bench.

## Results

Every figure is from the sign-off run of CI, `signoff run signoff/lahtr.toml` (the run behind
`make test`, `.ci/run` in a clean clone with an empty HOME; report in build/signoff/lahtr/), with the
comparator core extracted and the other blocks schematic, bench named beside it. Code 0 unless the
figure is after trim; comparator-referred (1.82 times larger at the rail). The testbench drives the
rail through 2 ohm, the reference through 50 ohm, the clock with 60 ps edges through 100 ohm and each
TRIM pin with 100 ps edges through 1 kohm, and loads FLAG with 5 fF (the D pin of a kit flip-flop,
1.7 fF in its Liberty, and its route).

| figure | tt | over the five corners | limit | bench |
|---|---|---|---|---|
| flag delay, droop 1.73 -> 1.67 V in 2 ns, worst of 4 phases | 5.42 ns | 4.35-5.56 ns (ss) | 8 ns | droop |
| input filter time constant, clock held high / low | 1.44 / 1.02 ns | 1.19-1.74 / 0.82-1.27 ns (ss) | near 1 ns | droop |
| clock to valid flag, 5 mV overdrive | 1.09 ns | 0.96-1.30 ns (ss) | 1.5 ns | delay |
| input difference kept 300 ps into the integration | 1.014 | 0.908 (ff)-1.140 (ss) | 0.9 (own row) | delay |
| inputs' common-mode dip within 1 ns of the edge | 248 mV | 198-307 mV (sf) | (see pending) | delay |
| offset sigma before trim, 48 samples | 3.67 mV | 3.65-3.92 mV (sf) | 8 mV (5 stretch), tt | trim |
| residual after trim, worst of 48 samples | 0.90 mV | 0.71-1.17 mV (sf) | 1.5 mV | trim |
| local trim step at the codes used | 1.55-1.88 mV | 1.21-2.38 mV (sf) | (2.6 mV, plan) | trim |
| decision memory, from above minus from below | 0.21 to 0.25 mV | 0.05 to 0.46 mV (ss) | 0.5 mV (own row) | trim |
| trim step, mean over -15..+15 | 1.87 mV | | 1.5-2.5 mV | trimdac |
| first trim steps (+1, -1) | 1.69, 1.72 mV | | | trimdac |
| trim range, the smaller side | 26.9 mV | | 25 mV | trimdac |
| supply shift 1.71 vs 1.89 V, worst of codes -15, 0, +15 | 0.16 mV | 0.05-0.69 mV (ff) | 3 mV | psr |
| wrong decisions at 5 mV, 50 mV pp 100 MHz ripple, held and alternating sides | 0 of 252 | 0 of 252 at each corner (smallest lead 10.7 ps, sf) | 0 | ripple |
| wrong decisions with TRIM changed 50 ps either side of a rising edge, full range too | 0 of 48 | 0 of 48 at each corner | 0 | trimlate |
| power (AVDD and the rail's divider current) | 190.5 uW | | 200 uW | power |
| input noise (an estimate from .noise) | 0.51 mV rms | 0.46-0.59 mV (ff) | 1 mV (stretch) | noise |
| trim-search cost a sample | 13.1 transients, 5.1 s | 12.2-14.0 transients, 5.1-6.4 s on average by corner | | trim |
| FLAG undefined once AVDD passes 0.8 V, 1 us ramp | 0 ns | | 0 (own row) | powerup |
| trim register: words lost after the fall that takes them, each written over the opposite state, 48 samples | | 0 of 9 at fs | 0 (own row), fs | trimwrite |
| model's threshold against the transistors' at codes and split states the fit did not use, both supplies | 0.27 mV | 0.15-0.53 mV (sf) | 1 mV | model |
| CAL around the fitted model, worst residual over 201 offsets across the trim range | 1.09 mV | 0.80-1.45 mV (sf) | 1.5 mV (own row) | model |
| CAL on transistors (RTL in d_cosim), residual at the code the register holds at the end, 3 samples | 0.46-0.81 mV | 0.17-0.55 (ss), 0.40-0.70 (ff), 0.19-0.54 mV (fs) | 1.5 mV (own row), tt, ss, ff, fs | cal |
| CAL around the model, corners' parameter sets, failed checks (6050 cases) | 0 | worst residual 0.93 (fs) to 1.496 mV (sf) | 0 | logic (model) |
| unknown outputs after reset (Icarus) | 0 | | 0 | logic |
| routed search: setup / hold slack, slow and fast corners, 5% derate | +0.034 / +0.214 ns | | 0 / 0 ns | flow |
| routed search: violations after detailed routing | 0 | | 0 | flow |

The ripple bench judges every decision but the first of one run per code (-15, 0, +15) and ripple
phase (0, 18, 36, 54 degrees): five held below the threshold, ten alternating sides every
decision, six held above. The 250 MHz clock and the 100 MHz ripple repeat every five decisions, so
each held stretch meets all five phases of the ripple once and the alternating one all ten pairs
of phase and side.

Power by block at tt (`make power-breakdown`, a copy of lahtr.spice with an ammeter on each block's
supply; schematic, the drawn core without its wiring): divider 32.4 uW, clock_gen 52.8 (the trim
register's pulse included), first stage 52.7, latch 31.4, sr_latch 2.9, trim_decode 0.02; 172.3 uW
in all, against 190.5 uW on the extracted core (power bench, CI's run).

## The drawn core

The comparator core is drawn with klayout.db by layout/core.py, 10.36 x 24.03 um, and `make layout`
writes build/layout/core.gds (no GDS is committed). The input pair is a 2 x 2 common centroid with
shorted dummies at the row ends, the neutralisation capacitors stand symmetrically beside it, the
trim banks are mirrored about the axis with each bank's split unit below its bit 0, and DIP and
DIN, INP and INN are routed alike.
doc/design-notes.md, notes 18 and 20, has the floorplan, the extracted wiring against the removed
estimates, and what each drawing did to the threshold, the trim step and the power.

![The drawn core](doc/core_layout.png)

The picture is made from the GDS by tools/plot_layout.py (`make layout-plot`).

`signoff run signoff/core.toml` judges the core alone: DRC (the kit's KLayout deck and Magic), LVS,
extraction, the planted layout fault (tests/faults/pair_gates_swapped.patch, caught by LVS), and
its one locked row, on the extracted core, in CI's run:

| row | tt | ss | ff | limit | bench |
|---|---|---|---|---|---|
| core_decision: clock to the winning output at 90 % of AVDD, 5 mV beyond the core's own threshold | 0.96 ns | 1.09 ns | 0.89 ns | 1.5 ns | decision |

The decision bench (benches/decision.py) drives the extracted core with clock_gen, the divider and
ref_filter, the trim bit lines at code 0 and the SR latch as load.

## Offset by device group

The offset sigma before trim is ranked by putting the mismatch of one device group at a time on the
nominal netlist (`make offset-ranking`, outside CI). The kit draws a MOS device's mismatch into its
instance's delvto, a res_high_po unit's into the resistances of its head and body, and a MIM
capacitor's into its capacitance. tools/offset_ranking.py reads every device's value from each
seed's mismatch netlist (loaded as signoff loads it, so that seed N draws what CI's trim sample N
draws) and sets one group's values with `alter` on the nominal netlist; the figure is code 0's
threshold from above through the divider, minus the nominal one. Every draw at once on the
nominal netlist repeats the mismatch netlist within 0.031 mV (seed 1).

Schematic (the drawn core without its wiring, with the split units and the 1.24 um capacitors),
tt, code 0, seeds 1-48, doc/offset_ranking.md (written by the tool; 1415 transients, 713 s CPU,
6 minutes on two processes):

| group | sigma (mV) | plan's budget line (mV) |
|---|---|---|
| input pair | 3.06 | input pair 3.2 |
| divider units | 1.36 | divider ratio 1.8 |
| latch PMOS | 0.84 | latch referred 1.5 (the line's three groups: 1.17) |
| release devices | 0.82 | latch referred |
| replica units | 0.13 | |
| filter MIMs | 0.12 | |
| trim units (split units included) | 0.05 | trim units 0.3 |
| latch NMOS | 0.04 | latch referred |
| neutralisation capacitors | 0.04 | |
| periphery (clock_gen, sr_latch, trim_decode) | 0.02 | |
| precharge | 0.02 | precharge and integration-node capacitance 0.8 |
| tails | 0.002 | |
| RSS of the groups | 3.56 | 4.1 |
| every draw at once | 3.50 | |

## Crossings

Each block's shortest bench ran once at the crossings that the specification's ranges allow
(`make crossings`, outside CI): ss at -20 C and ff at 105 C at 1.71 V, each with res and cap both
low and both high; sf and fs at both temperature ends and both supplies (sf hot and fs cold at
1.71 V with low and with high passives, the others typical); beside tt. The benches are each leaf
block's check deck in benches/blocks, the core's decision bench, the droop deck and the delay bench,
on the schematic with nominal devices; every figure is in doc/crossings.md (written by
tools/crossings.py). 119 of the 120 runs ran. The trim register was also written over its opposite
state at every process corner, both temperature ends and both supplies, 48 samples each (`make
trimwrite-crossings`, 960 runs), and no word was lost. The worst of the figures:

| figure | worst crossing | tt | limit |
|---|---|---|---|
| flag delay, worst of 4 phases | 5.46 ns (ss cold, high passives) | 5.35 ns | 8 ns |
| clock to valid flag, 5 mV overdrive | 1.26 ns (ss cold, low passives) | 0.98 ns | 1.5 ns |
| core alone, clock to out | 1.01 ns (ss cold, low passives) | 0.84 ns | 1.5 ns |
| trim register setup / hold, split bits in | -40 / 266 ps (fs hot at 1.89 V, ss cold) | -79 / 199 ps | |
| input difference kept 300 ps into the integration | 0.931 (fs cold, low passives) | 1.070 | 0.9 (own row) |
| trim register, words lost over the opposite state, 48 samples | 0 at all 20 conditions | 0 | 0 (own row, fs) |

With high passives, and with typical ones except at fs, cold, 1.89 V, the crossing 1 ns into the
cycle is flagged one cycle later than with low ones, beside the slower filter (tau_ns 1.29-1.73 ns
against 0.98-1.07 ns). The core's decision bench stopped at ss, cold, with high passives: the last
approach decision before a probe, at least 0.05 mV above the threshold, had not resolved 1.9 ns
after its edge, and the bench refuses a pre-decision that is not 0. The run before the split units
were added passed there with one unresolved test decision. Its cause is not found yet, and it stands
in signoff/pending. The sr_latch deck first failed its own measures at the four high-passive
crossings; the deck's start state, not the latch, was at fault (doc/design-notes.md, note 11). No
decode error is seen anywhere. With the 1.15 um capacitors the kept input difference missed 0.9 at
fs, cold, with low passives (0.895); with 1.24 um it is 0.931 there (note 23).

## CI cost

The trim bench finds each threshold by interpolating the latch's regeneration between probes less
than 1 mV apart (doc/design-notes.md, note 17), on the whole detector at the fine grid, so the code
and its neighbour are measured on the netlist that is judged. A cheaper netlist (the detector with
its register replaced by bit-line sources, which draws the same mismatch since the register is the
last instance) would halve a transient's cost (0.16 against 0.34 s for 10.3 ns at tt, measured),
but a second netlist costs its own load (0.73 s measured) and the confirming probes on the whole
detector. Estimated from those figures it would save nothing per sample, and it was not built.

| | landed | now |
|---|---|---|
| transients a trim sample, tt (8 samples, run side by side) | 24-30 | 11-15 |
| CPU a trim sample, tt (cpu_s) | 67-80 s | 5.1-7.8 s |

The ratio is about 11. Side by side means both commands started together on this machine (`signoff
sim signoff/lahtr.toml trim --corner tt --samples 8 -j 4`, the landed commit in a worktree beside
this one), so that both met the same load.

The whole CI run, `.ci/run` in a clean clone with an empty HOME on this machine's 8 cores, with
`signoff run -j 2`, ending in SIGNOFF PASS for the core and for the detector:

| | landed | second step | now |
|---|---|---|---|
| wall time | 4985 s (83 minutes) | 387 s | 1776 s (30 minutes) |
| CPU, user and system of the run and its children | not recorded | 41.1 core-minutes | 57.4 core-minutes (3338 s user, 106 s system) |
| transients a trim sample, mean by corner | 28-32 | 12.6-14.1 | 12.2-14.0 |
| time points a trim sample, mean by corner | not recorded | 2483-2750 | 2441-2762 |
| CPU a trim sample, mean by corner | not recorded | 6.0-6.4 s | 5.1-6.4 s |

The run holds 240 trim samples (1345 s of their own cpu_s), 48 trimwrite samples at fs (121 s, one
transient of 723 time points on average), the model bench at five corners (172 s) and again under
its planted fault, the CAL bench on twelve samples (122 s), the flow (275 s), the logic bench (97 s)
and again under its fault, the other benches at each corner, the power-up ramp, the two other
circuit faults and the core's sign-off with its layout fault. 57.4 core-minutes is inside the 60
that CI holds to: a machine four times slower with two cores would take about 115 minutes. The same
work's CPU varies with the machine's load (two earlier runs without the trimwrite bench and CAL at
fs came to 56.8 and 58.9 core-minutes, their trim samples 1348 and 1473 s). Two earlier runs of this step took 78 core-minutes with
eight processes at once (before the fix of note 30) and 62.5 with four (the trim samples 1939 and
1559 s), so the sign-off runs two at a time (doc/design-notes.md, note 31).

## Commands

The main job, the droop detected at typical on transistors (prints the flag delay of each crossing
phase and the worst, and writes build/droop_tt.png):

    make droop

![Droop at typical: the rail through 1.70 V at four clock phases and FLAG](doc/droop_tt.png)

The plot is from that command (extracted core, tt; made by tools/plot_droop.py).

The tests: the measurement code's unit tests, the drawing of the core, then `signoff run` on each
configuration in `signoff/`, then the list of what is open:

    make test

CI runs `.ci/run`, which checks the tools it needs and runs `make test`; the Makefile makes the
pinned Python environment in `.venv` first.

Single benches and the longer records, outside CI:

| command | what it runs |
|---|---|
| `make logic` | the logic bench and the reset test around the model (Icarus) |
| `make flow` / `make flow-plot` | the search through the OpenROAD flow, its slack; the routed picture |
| `make model-records` | the model fitted at every corner, then doc/model_records.md and the datasheet's model curves |
| `make offset-ranking`, `make crossings`, `make trimwrite-crossings`, `make power-breakdown`, `make trimdac-all` | the records in the sections above |

## Tools it needs

- `signoff`, the sign-off command of this machine: `signoff run signoff/lahtr.toml` judges every
  row of the locked limits (`signoff/lahtr.limits.toml`, a copy of the lock) and
  `signoff run signoff/core.toml` the drawn core. Only a last line of SIGNOFF PASS is signed off;
  SIGNOFF OPEN means that all that failed stands in `signoff/pending`.
- ngspice 45 with its shared library libngspice (the command benches run many short transients in
  one session), the SKY130 kit under `$PDK_ROOT` (sky130A, its combined device models), Python 3.11
  with `requirements.txt`, GNU make and patch.
- KLayout's Python module, in the machine's `$PYTHON_EXE` (/opt/eda/bin/python3 when unset), which
  draws the core and its picture; Magic and Netgen, which signoff runs for DRC, LVS and extraction.
- Icarus Verilog (iverilog, vvp) for the model and logic benches, and ngspice's d_cosim code model
  with its Icarus library (ivlng) for the CAL bench on transistors.
- OpenROAD-flow-scripts at `$FLOW_HOME` (/opt/orfs/flow when unset) with OpenROAD, OpenSTA and Yosys,
  for the flow bench (sky130hd).

## Layout of the repository

- `circuits/` the blocks; `layout/` the drawn core; `benches/` the sign-off benches (decks, posts
  and command benches) and `benches/blocks/` each leaf block's own check deck (`make blocks`);
- `lahtr/` the measurement package (waveforms, searches, the testbench fixture, the ngspice
  session, the kit's headers, mismatch and crossings); `tests/` its tests, with `tests/cases/`
  (inputs written here) and `tests/faults/` (planted faults: patches applied to a copy by signoff);
- `rtl/` the start-up trim search (SystemVerilog); `model/` the real-number model; `flow/` the
  OpenROAD configuration, constraints and run script of the search;
- `signoff/` the configurations, the locked limits and the pending list; `doc/` the datasheet, the
  design notes, the review table (design_review.rst) and the records of the longer runs; `tools/`
  the power breakdown, the offset ranking, the crossings, the model's records and the plots.
