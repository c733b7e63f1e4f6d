# Lahtr supply-droop detector, SKY130

Lahtr watches a 1.8 V core rail and raises FLAG when the rail falls below a trimmed 1.70 V
threshold. It decides once per cycle of a 250 MHz clock, so a droop through the threshold is
flagged within two cycles, and its trip point holds while the logic beside it moves its supply. It
is built from SKY130 1.8 V devices and takes about 190 uW at typical.

The rail is divided by 0.55 and filtered (about 1 ns), then compared with a 0.935 V reference by a
double-tail latched comparator whose SR latch holds the decision as FLAG. The comparator's offset
is trimmed by switching MOS capacitors off its integration nodes (a 5-bit sign-magnitude word,
about 1.8 mV a code at the comparator, 3.3 mV at the rail). The reference input sees a replica of
the divider's resistance and capacitance, so that kickback and supply coupling arrive as common
mode. A start-up trim search (CAL), synthesised logic beside the analog macro, finds the trim code
by itself with the rail held at 1.70 V.

Every voltage in this datasheet is referred to the comparator input unless it names the rail; at
the rail it is 1.82 times larger.

## Block diagram

```
                      +-------------------------- lahtr (analog macro) -----------------------------+
 rail --2 ohm--VSENSE-| divider 9+11 x 5 kohm, filter --INP--+                                       |
 VREF  ---------------| ref_filter (replica)       --INN--+  |  core: first stage, latch,           |
                      |                                   v  v  two trim banks (drawn)  --> sr_latch --|--> FLAG
 CLK  ----------------| clock_gen --CLK_I, CLKB_I--> core         ^ BP, BN, SP, SN                    |
                      | trim_decode: register on CLK's fall, decode --+                               |
                      +----^-----------------------------------------------------------------------+
                           | TRIM4..TRIM0, SPLITP, SPLITN
 TRIM[4:0], TRIM_SEL, ---> lahtr_cal (CAL logic, sky130_fd_sc_hd) <--- FLAG
 CAL, RST_N          ---> CLK                                    ---> CAL_CODE[4:0], CAL_DONE
```

## Pins

| pin | dir | level | function |
|---|---|---|---|
| VSENSE | in | 1.6-1.95 V | sensed core rail |
| VREF | in | 0.935 V | reference, from a source of about 50 ohm |
| CLK | in | AVDD CMOS, 250 MHz, 50 % | a decision on each rising edge |
| TRIM[4:0] | in | CMOS | trim code k = -15..+15, sign-magnitude (TRIM[4] = 1 for a negative code); a positive code raises the trip point |
| TRIM_SEL | in | CMOS | 0: the TRIM pins drive the trim array; 1: CAL's code does (during a search CAL's word always does) |
| CAL | in | CMOS | a high level at a rising edge of CLK, while no search runs, starts a search (CAL must go low before the next) |
| RST_N | in | CMOS | asynchronous reset, active low: CAL's code +0, CAL_DONE low |
| FLAG | out | AVDD CMOS | 1 = rail below the threshold; high from power-up until the first decision when AVDD ramps in 1 us (powerup bench, typical), while a faster ramp can leave it low during the ramp |
| CAL_CODE[4:0] | out | CMOS | CAL's code, final once CAL_DONE is high |
| CAL_DONE | out | CMOS | high from the end of a search until reset or the next search |
| AVDD, AVSS | supply | 1.71-1.89 V | analog supply and ground |

The analog macro's own pins SPLITP and SPLITN (one extra trim unit of 1.5 units on each bank,
removed only during CAL's last decision) are driven by CAL and tied low when CAL is not used.

## Timing

| parameter | value | condition |
|---|---|---|
| clock period | 4 ns (250 MHz) | |
| FLAG valid after CLK rises, 5 mV overdrive | 1.5 ns max | every corner |
| FLAG held | until the next decision's FLAG | |
| TRIM, TRIM_SEL | sampled by lahtr_cal at each rising edge of CLK | timed with up to 1.0 ns from the edge before |
| TRIM latency | a word sampled at a rising edge is taken by the analog register at the next fall and acts from the rising edge after it | |
| macro's TRIM4..TRIM0, SPLITP, SPLITN setup / hold to CLK's fall | -79 / 199 ps at tt; -40 / 266 ps worst | analog register's check deck, schematic, fourteen crossings |
| droop to FLAG, rail 1.73 to 1.67 V in 2 ns | two cycles of the crossing (8 ns) max | every corner |

The analog macro takes its trim word at CLK's falling edge, so the trim units switch in the reset
phase, away from a decision. lahtr_cal drives that word from its own flip-flops, launched at a
rising edge: CAL's code during and after a search, or the TRIM pins' word sampled at that edge when
TRIM_SEL is low. A pin word therefore acts from the second rising edge after it is sampled. A
negative setup of the analog register means the word may still change that long after the fall.

## Trimming

**At test, through the pins.** Hold the rail at 1.70 V, keep TRIM_SEL low, and step the code on
TRIM while reading FLAG two cycles after each change: FLAG = 1 means the threshold lies above the
rail, so the code must go down. The code whose threshold lies nearest the rail is the one to keep;
each code moves the threshold by 1.3-2.8 mV at the comparator depending on the corner and the code.
The trim bench does this search on transistors at every corner and sample.

**With CAL.** Hold the rail at 1.70 V, release RST_N, set TRIM_SEL high and raise CAL for at least
one rising edge of CLK. The search needs no reference switch and adds no correction: it searches
through the divider, so its code is the through-divider code.

| step | cycles | state launched | decision read |
|---|---|---|---|
| sign | 3 | code +0 | FLAG of the second decision on it: 1 makes the code negative |
| magnitude, bits 3 to 0 | 4 x 3 | code +/-(m with the bit on trial) | the second decision: the bit is kept when FLAG equals the sign |
| low | 1 | a plain code at least two steps below the rail's side of the bracket | none: it surely decides 0 |
| split | 4 | the state half-way between the last two codes (one code less, with the split unit of 1.5 units removed) | D1, D2, D3: the answer D1 ? (D2 or D3) : D2 tells which of the two codes is nearer |
| done | | CAL_CODE = final code, CAL_DONE high | |

Each code is launched at a rising edge, taken by the register at the fall, decided on at the next
two rising edges, and read at the third: the first decision after a change carries the change's
kick and is never read alone. The comparator's decision memory moves a decision's level by half
the memory depending on the decision before it, and the residual is defined on the threshold
approached from above (after a 0). The split step therefore follows a decision that is surely 0,
trusts its first decision where it is 0, and otherwise takes the first decision that follows a 0 or
a confirmed 1. A search takes 20 rising edges from the one that starts it (16 when the magnitude
reaches 15). A search with the magnitude at 15 ends without the split step.

## Electrical characteristics

Corners: tt 1.80 V 27 C; ss 1.71 V -20 C with resistors and capacitors high; ff 1.89 V 105 C with
them low; sf 1.71 V 105 C; fs 1.71 V -20 C. Figures are from CI's sign-off run (`signoff run
signoff/lahtr.toml`, report build/signoff/lahtr) on the drawn core extracted and the other analog
blocks as schematics, unless the source column says model. Voltages at the comparator.

| parameter | tt | ss | ff | sf | fs | limit | bench, source |
|---|---|---|---|---|---|---|---|
| clock to valid FLAG, 5 mV overdrive (ns) | 1.09 | 1.30 | 0.96 | 1.13 | 1.19 | 1.5 max | delay, extracted |
| droop 1.73 to 1.67 V in 2 ns, to FLAG, worst of four phases 1 ns apart (ns) | 5.42 | 5.56 | 4.35 | 5.40 | 5.53 | 8 max | droop, extracted |
| offset sigma before trim, 48 samples (mV) | 3.67 | 3.67 | 3.70 | 3.92 | 3.65 | 8 max (tt) | trim, extracted with mismatch |
| residual after trim, worst of 48 samples (mV) | 0.90 | 0.80 | 1.00 | 1.17 | 0.71 | 1.5 max | trim, extracted with mismatch |
| local trim step at the codes used (mV) | 1.55-1.88 | 1.35-1.69 | 1.92-2.18 | 2.02-2.38 | 1.21-1.48 | | trim |
| trim step, mean over -15..+15 (mV) | 1.87 | 1.64 | 2.21 | 2.37 | 1.46 | 1.5-2.5 (tt) | trimdac (tt), model elsewhere |
| trim range, smaller side (mV) | 26.9 | 23.8 | 32.0 | 34.2 | 21.1 | 25 min (tt) | trimdac (tt), model elsewhere |
| decision memory, from above minus from below (mV) | 0.21-0.25 | 0.41-0.46 | 0.05-0.09 | 0.20-0.25 | 0.16-0.22 | 0.5 max | trim, 48 samples |
| threshold shift, AVDD 1.71 to 1.89 V, worst of codes -15, 0, +15 (mV) | 0.16 | 0.17 | 0.69 | 0.43 | 0.05 | 3 max | psr, extracted |
| wrong decisions, 50 mV pp 100 MHz ripple on AVDD, 5 mV overdrive | 0 of 252 | 0 of 252 | 0 of 252 | 0 of 252 | 0 of 252 | 0 | ripple, extracted |
| input noise, estimate from .noise (mV rms) | 0.51 | 0.46 | 0.59 | 0.59 | 0.47 | 1 (stretch) | noise, estimate |
| power, AVDD and the divider's current (uW) | 190.5 | | | | | 200 max | power, extracted |
| CAL residual around the model, worst over 201 offsets (mV) | 1.09 | 0.96 | 1.34 | 1.45 | 0.80 | 1.5 max | model |
| CAL residual on transistors, at the code the register holds, 3 samples (mV) | 0.46-0.81 | 0.17-0.55 | 0.40-0.70 | | 0.19-0.54 | 1.5 max | cal, extracted with mismatch, RTL in d_cosim |
| trim register, words lost after the fall that takes them, each over the opposite state, 48 samples | | | | | 0 of 9 | 0 | trimwrite, schematic register with mismatch |
| model's threshold against the transistors' (mV) | 0.27 | 0.17 | 0.45 | 0.53 | 0.15 | 1 max | model |

The trim step and range at ss, ff, sf and fs come from the model fitted at each corner
(doc/model_records.md); the rows that the specification sets at typical were measured there on the
transistors. The logic bench runs CAL around the model with each corner's fitted parameters and
their spread (6050 cases): no failed check, worst residual 1.18 (tt), 1.03 (ss), 1.42 (ff), 1.496
(sf) and 0.93 mV (fs).

## Main curves

The droop response at typical: the rail falls from 1.73 V to 1.67 V in 2 ns at four phases of the
clock, and FLAG rises within two cycles of the crossing (extracted core, `make droop`, made by
tools/plot_droop.py).

![Droop at typical](droop_tt.png)

The trim transfer at each corner's own supply and temperature (model fitted on the extracted core,
`make model-records`). A positive code raises the threshold; the steps grow with the code on the
DIN bank.

![Trim transfer](trim_transfer.png)

The threshold against AVDD at codes -15, 0 and +15, each corner's model from its value at 1.80 V.

![Threshold against supply](threshold_supply.png)

The offset before trim (2000 offsets of the sigma measured on 48 transistor samples at tt) and the
residual after CAL around the tt model. The residual is judged on the threshold approached from
above.

![Offset before and after CAL](offset_histogram.png)

doc/model_records.md has the tables behind these curves, the threshold against temperature and the
fitted parameters of every corner.

## Layout

The comparator core is drawn (10.36 x 24.03 um): a common-centroid input pair with dummies, the
neutralisation capacitors beside it, and the two trim banks mirrored about the axis.

![The drawn core](core_layout.png)

The CAL logic, routed by the kit's OpenROAD flow on sky130hd (`make flow-plot`), is 110 x 110 um
with 557 cells. It meets 250 MHz at the slow corner (ss, 100 C, 1.60 V) and the fast one with a
5 % derate: worst setup slack +0.034 ns, on the half cycle to the trim register, and hold slack
+0.214 ns, with no routing violation (flow bench, routed).

![lahtr_cal routed](lahtr_cal_routed.png)

## Model

model/lahtr.sv models the analog macro with real-valued VSENSE, VREF and AVDD. Its trip level at
the comparator is VREF + OFFSET + the trim law gN ln(1/(1 - xN nN)) - gP ln(1/(1 - xP nP)) + a
supply term, plus half the decision memory with the sign of the decision before, plus the kick of
a code change on the first decision after it. The input is filtered by a first-order lag, the trim
word is taken at CLK's fall, and FLAG follows CLK's rise by the decision delay. The model bench
fits OFFSET, the two banks' laws, the split units, the supply terms, the memory and the delay at
5 mV on the extracted core at each corner, and judges the model's threshold at codes and split
states the fit did not use, at 1.71 V and 1.89 V (row model_trip, 1 mV). The filter's time
constant, the kick and the delay's slope are the model's defaults, not fitted.

## Limits not met

- The inputs' common-mode dip within 1 ns of the clock edge is 198-307 mV, over the 20 % of the
  pair's overdrive that the plan budgets (delay bench, extracted). Clock to flag is met with it at
  every corner.
- CAL's worst residual around the model at sf is 1.496 mV, 0.004 mV inside the limit, at offsets
  near the top of the DIN bank's range, where the steps are 2.6-2.8 mV.
- The slow Liberty of the logic is at 1.60 V; the kit has none at 1.71 V, the bottom of AVDD.
