# Lahtr

Lahtr is a clocked supply-droop detector IP on SKY130 (1.8 V devices). It watches a processor's
1.8 V core rail and raises a registered FLAG within two 250 MHz cycles of the rail falling through
a trimmed 1.70 V threshold, and holds that trip point while the logic beside it shakes its own
supply. The rail is divided by 0.55 and filtered (about 1 ns), and compared once per clock cycle
with a 0.935 V reference by a double-tail latched comparator. Its offset is trimmed by switching
MOS capacitors off the comparator's integration nodes (removal polarity: code 0 = every unit on),
behind a replica of the divider's RC network on the reference input.

Every block is on transistors, and the comparator core is drawn (layout/core.py) and simulated
from its extraction; the other blocks are schematics with estimated wire loads. The real-number
model, the start-up trim search and the datasheet are to come (`signoff/pending` lists all that is
not met or not built).

## Block diagram

```
            2 ohm      +-----------+  INP  +------------------------------------------+
 rail  ---/\/\--VSENSE-| divider   |------>| core                                     |
                       | 9+11 x 5k |       |  first_stage: pair, clocked tail,        |  OUTN  +----------+
                       | + filter  |       |     precharge  -> DIP, DIN               |------->| sr_latch |--> FLAG
 VREF  ----------------| ref_filter|------>|  trim_array x2 on DIP and DIN            |  OUTP  | + buffer |
                       | (replica) |  INN  |  latch: cross-coupled, PMOS tail         |------->|          |
                       +-----------+       +------------------------------------------+        +----------+
                                              ^ CLK_I, CLKB_I          ^ BP[3:0], BN[3:0]
 CLK ------------------------------------> clock_gen             trim_decode <-- TRIM[4:0]
  |                                                               (registered on CLK's fall,
  +-------------------------------------------------------------->  pulsed latches, decoded)
```

Blocks, one file each in `circuits/`: `divider`, `ref_filter`, `first_stage`, `latch`,
`trim_array`, `sr_latch`, `clock_gen`, `trim_decode` (leaf blocks); `core.spice` (first stage,
latch and two trim banks) and `lahtr.spice` (the top) are levels above. Each device's size and
its reason stand beside it.

## Ports of `lahtr`

| port | dir | level | meaning |
|---|---|---|---|
| VSENSE | in | 1.6-1.95 V | sensed core rail (benches: through 2 ohm with real edges) |
| VREF | in | 0.935 V | reference; the benches drive it from 50 ohm, and the offset figures hold for a source of that order |
| CLK | in | AVDD CMOS, 250 MHz, 50% | a decision on each rising edge |
| TRIM4..TRIM0 | in | AVDD CMOS | sign-magnitude trim code k = -15..+15, TRIM4 = sign (1 = negative); taken at CLK's falling edge (setup -84 ps, hold 175 ps at tt, schematic, from the block's check deck) and acting from the next rising edge; code k moves the threshold by about +k x 1.65-1.9 mV at the comparator (3.0-3.5 mV at the rail): a positive code raises the trip point |
| FLAG | out | AVDD CMOS | 1 = rail below the threshold; valid 1.5 ns after CLK rises (0.96 ns at tt), held until the next decision |
| AVDD, AVSS | supply | 1.71-1.89 V | analog supply and ground |

Trim sign convention: the bank on DIN (reference side) loses units for a positive code, which makes
DIN fall faster and raises the trip point; the bank on DIP (rail side) loses units for a negative
code. A part whose threshold lies above 1.70 V needs a negative code.

The trim register in `trim_decode` takes the word with one short pulse after each falling edge of
CLK. The pulse runs from CLK's fall until CLK_I falls about 150 ps later, and it is charged from
CLK_I through a PMOS gated by CLK, so it cannot form at a rising edge, where CLK_I is still low.
Each bit is a cross-coupled pair that the pulse writes through NMOS pull-downs only: the pin pulls
Q low for a 0, and a stack gated by the pin pulls QB low for a 1. Each magnitude bit drives its two
lines (BN = T AND NOT sign, BP = T AND sign) from a shared pull-up, and every low line is held
through one path of the same strength at every code, because the trim units' channel current
bounces the low lines during integration and a code-dependent bounce would shift the threshold.
The block has 75 transistors, and while the code is static only the pulse line toggles. It adds
5.8 uW at tt, nearly all of it drawn through CLK_I from clock_gen's supply (the block's check deck
at tt, schematic). The register may hold any code at power-up, and the first falling edge of CLK
replaces it with the word on the pins.

## Results at typical

Schematic with estimated wire loads, from the CI run before the core was drawn and before the
first stage gained its neutralisation devices, tt 1.80 V 27 C, code 0 unless the figure is after
trim. Every figure is from the sign-off run of CI, `signoff run signoff/lahtr.toml`
(the run behind `make test`, here `.ci/run` in a clean clone with an empty HOME, which ended in
SIGNOFF OPEN), bench named beside it; report in build/signoff/lahtr/.

| figure | typical | limit | bench |
|---|---|---|---|
| flag delay, droop 1.73 -> 1.67 V in 2 ns, worst of 4 phases | 4.39 ns (5.57 ns at ss, the worst corner) | 8 ns | droop |
| input filter time constant (clock stopped high / low) | 1.21 / 0.79 ns | near 1 ns | droop |
| clock to valid flag, 5 mV overdrive | 0.96 ns (1.22 ns at ss) | 1.5 ns | delay |
| inputs' common-mode dip at integration start | 176 mV | (DR-2: see pending) | delay |
| offset sigma before trim, 48 samples | 4.70 mV | 8 mV (5 stretch) | trim |
| residual after trim, worst of 48 samples | 0.85 mV (1.01 mV at sf, the worst corner) | 1.5 mV | trim |
| local trim step at the codes used | 1.62-1.84 mV (2.01-2.28 mV at sf, 105 C) | (DR-3: 2.6 mV) | trim |
| decision memory, from above minus from below | -0.08 to -0.02 mV (to -0.89 mV at ss) | (DR-11: 0.5 mV) | trim |
| trim step, mean over -15..+15 | 1.85 mV | 1.5-2.5 mV | trimdac |
| first trim steps (+1, -1) | 1.67, 1.65 mV | 1.6-1.7 mV aimed | trimdac |
| trim range, the smaller side | 26.8 mV | 25 mV | trimdac |
| supply shift 1.71 vs 1.89 V, worst of codes -15, 0, +15 | 1.10 mV (1.62 mV at sf) | 3 mV | psr |
| wrong decisions at 5 mV with 50 mV pp 100 MHz ripple | 0 of 480 (0 at every corner) | 0 | ripple |
| power (AVDD and the rail's divider current) | 161 uW | 200 uW | power |
| input noise (an estimate from .noise) | 0.54 mV rms | 1 mV (stretch) | noise |

Power by block at tt (`make power-breakdown`, a copy of lahtr.spice with an ammeter on each block's
supply; schematic): divider 32.4 uW, clock_gen 45.2, first stage 45.7, latch 31.0, trim_decode 6.8
(its register clock gated), sr_latch 0.01; 161.1 uW in all.

Trim transfer over every code at tt (`make trimdac-all`, a longer record outside CI; schematic,
194 transients, 374 s of one core): monotonic from -26.75 mV at code -15 to +28.73 mV at +15; the
steps between neighbouring codes run from 1.54 mV (-8 to -7) to 2.24 mV (+14 to +15), -17% to +21%
of the 1.85 mV mean step.

The design has no feedback amplifier and no self-biased block: the comparator is clocked and
dynamic (its first stage integrates on a clocked tail and the latch regenerates from a clocked
tail), the divider and the replica are passive, and the clock buffers and logic are static CMOS.
Nothing closes a linear loop whose phase margin could be judged, and nothing has a second stable
operating point at power-up to be started out of. So no stability and no start-up rows apply; the
latches start from either state and the first decision (or, for the trim register, the first
falling edge) sets them.

## Commands

The main job, the droop detected at typical on transistors (prints the flag delay of each crossing
phase and the worst, and writes build/droop_tt.png):

    make droop

![Droop at typical: the rail through 1.70 V at four clock phases and FLAG](docs/droop_tt.png)

The plot is from that command (schematic, tt; made by tools/plot_droop.py).

The tests: the measurement code's unit tests, then `signoff run` on each configuration in
`signoff/`, then the list of what is open:

    make test

CI runs `.ci/run`, which installs the pinned Python packages in `.venv` and runs `make test`.

## The drawn core

The comparator core (first stage, latch and both trim banks) is drawn with klayout.db by
layout/core.py, 14.6 x 25.7 um, and `make layout` writes build/layout/core.gds (no GDS is
committed). The input pair is a 2 x 2 common centroid with shorted dummies at the row ends, the
neutralisation devices share its rows, and the trim banks are mirrored about the axis; docs/
design-notes.md, note 13, has the floorplan, the extracted wiring against the removed estimates,
and what the drawing did to the threshold and the trim step.

![The drawn core](docs/core_layout.png)

The picture is made from the GDS by tools/plot_layout.py (`make layout-plot`).

`signoff run signoff/core.toml` judges the core alone: DRC (the kit's KLayout deck and Magic),
LVS, extraction, the planted layout fault, and its one locked row on the extracted core:

| row | tt | ss | ff | limit | bench |
|---|---|---|---|---|---|
| core_decision: clock to the winning output at 90 % of AVDD, 5 mV beyond the core's own threshold | 0.97 ns | 1.17 ns | 0.88 ns | 1.5 ns | decision |
| the core's threshold minus 0.935 V (comparator-referred) | +0.25 mV | +0.37 mV | +0.18 mV | | decision |

The figures are from that run, which ended in SIGNOFF PASS. The decision bench (benches/decision.py)
drives the extracted core with clock_gen, the divider and ref_filter, the trim bit lines at code 0
and the SR latch as load. signoff/lahtr.toml lists the drawn core in place of first_stage, latch
and trim_array, so every lahtr row is now judged on the extracted core; the whole run has not been
repeated since (the rows measured so far are in `signoff/pending`).

## Tools it needs

- `signoff`, the sign-off command of this machine: `signoff run signoff/lahtr.toml` judges every
  row of the locked limits (`signoff/lahtr.limits.toml`, a copy of the lock). Only a last line of
  SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed stands in `signoff/pending`.
  The last CI run, made before the core was drawn, ended in SIGNOFF OPEN.
- ngspice 45 with its shared library libngspice (the command benches run many short transients in
  one session), the SKY130 kit under `$PDK_ROOT` (sky130A: its combined device models and the
  sky130_fd_sc_hd cells), Python 3.11 with `requirements.txt`, GNU make and patch.
- KLayout's Python module, in the machine's `$PYTHON_EXE` (/opt/eda/bin/python3 when unset), which
  draws the core and its picture.

## Cost of the trim search (DR-9)

One trim-search sample at one corner (code 0's threshold from above and below, the seeded search,
and the repeat of the first threshold) costs on average 28 transients and 115 s of one core at tt,
and 29-32 transients and 112-119 s at the other corners, with eight samples running at once (the
trim bench prints `transients` and `cpu_s` for each sample; CI run in a clean clone, below). The
same tt sample run alone takes 65 s: eight runs at once are 1.7 times slower each on this machine.

The whole CI run (`.ci/run` in a clean clone with an empty HOME, ending in SIGNOFF OPEN) took
4985 s, 83 minutes, on this machine's 8 cores: the unit tests 26 s, the spec runs 4714 s (the 240
trim samples 59 minutes of it, the ripple bench's slow corners the last 17 minutes) and the
faults 217 s. That is far over the 30 minutes aimed at (pending trim_search_cost); an earlier run of
the same design on a faster machine took 34.7 minutes (design notes, note 12).

## Offset by device group

The offset sigma before trim is ranked by putting the mismatch of one device group at a time on the
nominal netlist (`make offset-ranking`, outside CI, two processes). The kit draws a MOS device's
mismatch into its instance's delvto, a res_high_po unit's into the resistances of its head and
body, and a MIM capacitor's into its capacitance. For each seed, tools/offset_ranking.py loads the
trim bench's netlist (circuits/*.spice through lahtr/fixture.py, with a header written as signoff
writes it and signoff's start-up lines, so that seed N draws what CI's trim sample N draws), reads
every device's value, and sets one group's values with `alter` on the nominal netlist. The figure
is code 0's threshold from above through the divider, minus the nominal threshold. The groups are
a table of instance paths in lahtr/mismatch.py (GROUPS); a group with no device in the netlist is
not run.

Every draw at once on the nominal netlist repeats the mismatch netlist itself: seed 1 reads +2.664
mV against +2.680 mV (CI's trim sample 1: +2.68 mV), a difference of 0.016 mV, and the all-groups
sigma over the 48 samples is 4.71 mV (CI's offset sigma: 4.70 mV). The 25 special devices of the
kit's flip-flops (21 in trim_decode, 4 in the bench's flag register) carry their draw in their
model cards, which `alter` can't reach; they stay nominal, and the check above holds what they add to
0.016 mV in that sample.

Schematic, tt, code 0, seeds 1-48 (`make offset-ranking`: 2336 transients, 4223 s CPU, 36 minutes
on two processes; an earlier run of the same ranking, with this machine more loaded, took 6350 s;
the table with means is build/offset_ranking/ranking.md, copied to docs/offset_ranking.md):

| group | instances | sigma (mV) | plan's budget line (mV) |
|---|---|---|---|
| input pair | first_stage XM1, XM2 | 2.80 | input pair 3.2 |
| latch PMOS | latch XMP1, XMP2 | 2.59 | latch referred 1.5 |
| divider units | divider XRT1-9, XRB1-11 | 1.73 | divider ratio 1.8 |
| release devices | latch XMR1, XMR2 | 1.32 | latch referred |
| latch NMOS | latch XMN1, XMN2 | 0.15 | latch referred |
| filter MIMs | divider and ref_filter XCF | 0.13 | |
| precharge | first_stage XMPC1, XMPC2 | 0.08 | precharge and C_Di 0.8 |
| replica units | ref_filter XRT1-9, XRB1-11 | 0.07 | |
| trim units | core XTP, XTN (30 units) | 0.05 | trim units 0.3 |
| periphery | clock_gen, sr_latch, trim_decode | 0.04 | |
| tails | first_stage XMT, latch XMTL | 0.01 | |
| RSS of the groups | | 4.39 | 4.1 |
| every draw at once | | 4.71 | |

The latch referred line is 2.91 mV (RSS of its three groups) against its 1.5 mV budget, and the
latch PMOS comes second only to the input pair. The sum of the groups' offsets follows every draw
at once within 0.16 mV rms (0.38 mV at worst) per sample, so the groups add up; the RSS is lower
than the all-groups sigma because the groups' offsets happen to correlate a little over 48 samples
(input pair against divider +0.21, against release +0.19). The offsets are found to 0.05 mV, so
the groups under about 0.1 mV are near the search's resolution.

## Crossings

Before the corners count as closed, each block's shortest bench runs once at the crossings that
the specification's ranges allow (`make crossings`, outside CI, two processes). There are eight
conditions, all at 1.71 V: ss at -20 C, ff at 105 C, sf at 105 C and fs at -20 C, each with
res and cap both low and both high. The typical corner runs beside them for reference. The
benches are each leaf block's check deck in benches/blocks, the droop deck and the delay bench.
tools/crossings.py writes each condition's header as signoff writes header.spice, puts it in
place of a block deck's `.lib` line (dropping the deck's own temperature and supply), builds the
cells file from circuits/{cell}.spice and the kit's cells, and sets the SIGNOFF_* variables for
the delay bench itself. At tt it repeats signoff's figures to the last digit (droop 4.387 ns,
clock to flag 0.958 ns) and `make blocks`' divider figures.

All 63 runs ran (schematic, nominal devices, `make crossings`: 4811 s CPU, 43 minutes on two
processes; every figure is in docs/crossings.md, a copy of build/crossings/table.md). The worst of
each whole-detector figure:

| figure | worst crossing | typical | the specification's row |
|---|---|---|---|
| flag delay, worst of 4 phases | 5.57 ns (ss_cold_high) | 4.39 ns | 8 ns |
| clock to valid flag, 5 mV overdrive | 1.25 ns (ss_cold_low) | 0.96 ns | 1.5 ns |
| inputs' common-mode dip | 220 mV (sf_hot_high) | 176 mV | (DR-2) |
| input filter time constant | 0.92-1.58 ns (high passives slowest) | 1.21 ns | near 1 ns |

Clock to flag is slowest at ss cold with low passives (1.25 ns, against 1.22 ns at the ss corner,
whose passives are high). With high passives, the crossing phase 1 ns into the cycle is flagged one
cycle later than with low ones (5.3-5.6 ns against 1.5-1.9 ns), beside the slower filter (tau_ns
1.46-1.58 ns against 0.92-1.00 ns). The trim register's setup and hold grow to 227 and 233 ps at ss
cold (163 and 165 ps at tt), far inside the 2 ns phases, and no decode error is seen anywhere. The
clock_gen, sr_latch and trim_decode decks hold no kit passive, so their low and high runs are the
same.

## Layout of the repository

- `circuits/` the blocks; `layout/` the drawn core; `benches/` the sign-off benches (decks, posts and command benches) and
  `benches/blocks/` each leaf block's own check deck (`make blocks`);
- `lahtr/` the measurement package (waveforms, searches, the bench fixture, the ngspice session);
  `tests/` its tests, with `tests/cases/` (inputs written here) and `tests/faults/` (planted
  faults: patches applied to a copy by signoff);
- `signoff/` the configuration, the locked limits and the pending list; `docs/` the design notes
  and the review table; `tools/` the power breakdown, the droop plot, the offset ranking, the
  crossings and the layout picture.
