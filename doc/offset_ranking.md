# Offset ranked by device group

Written by tools/offset_ranking.py (`make offset-ranking`). Schematic, tt, code 0, 48 mismatch samples (seeds 1-48); each group's draws put alone on the nominal netlist, threshold approached from above through the divider, comparator-referred, minus the nominal threshold (+0.098 mV from 0.935 V). Resolution 0.05 mV.

| rank | group | devices drawn | sigma (mV) | mean (mV) | budget line | budget (mV) |
|---|---|---|---|---|---|---|
| 1 | input_pair | 2 | 2.800 | +0.878 | input pair | 3.2 |
| 2 | latch_pmos | 2 | 2.590 | +0.054 | latch referred | 1.5 |
| 3 | divider | 20 | 1.725 | -0.024 | divider ratio | 1.8 |
| 4 | release | 2 | 1.315 | +0.239 | latch referred | 1.5 |
| 5 | latch_nmos | 2 | 0.151 | +0.006 | latch referred | 1.5 |
| 6 | filter_caps | 2 | 0.128 | +0.028 |  |  |
| 7 | precharge | 2 | 0.083 | -0.023 | precharge and integration-node capacitance | 0.8 |
| 8 | replica | 20 | 0.072 | +0.011 |  |  |
| 9 | trim_units | 30 | 0.054 | +0.007 | trim units | 0.3 |
| 10 | periphery | 269 | 0.038 | +0.008 |  |  |
| 11 | tails | 2 | 0.010 | +0.014 |  |  |
| | RSS of the groups | | 4.394 | | plan | 4.1 |
| | all groups at once | | 4.705 | | | |

| budget line | budget (mV) | measured, RSS of its groups (mV) |
|---|---|---|
| input pair | 3.2 | 2.800 |
| divider ratio | 1.8 | 1.725 |
| latch referred | 1.5 | 2.909 |
| precharge and integration-node capacitance | 0.8 | 0.083 |
| trim units | 0.3 | 0.054 |

Method check, seed 1: every draw at once on the nominal netlist gives +2.664 mV, the mismatch netlist itself +2.680 mV (from 0.935 V): difference -0.016 mV, within 0.1 mV.

Not transferred: 25 kit devices whose draw lives in their model card (sky130_fd_pr__special_*, in the kit's standard cells), by instance: xload 4, xtd 21. The all-groups figure leaves them at their nominal values.

Cost: 2336 transients, 4217 s CPU of the workers (4223 s CPU of all processes), 2145 s wall with 2 processes.
