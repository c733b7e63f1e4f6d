# Offset ranked by device group

Written by tools/offset_ranking.py (`make offset-ranking`). Schematic, tt, code 0, 48 mismatch samples (seeds 1-48); each group's draws put alone on the nominal netlist, threshold approached from above through the divider, comparator-referred, minus the nominal threshold (+0.263 mV from 0.935 V). Each threshold is interpolated from probes under 1 mV apart, to about 0.03 mV (doc/design-notes.md, note 17).

| rank | group | devices drawn | sigma (mV) | mean (mV) | budget line | budget (mV) |
|---|---|---|---|---|---|---|
| 1 | input_pair | 2 | 3.064 | -0.187 | input pair | 3.2 |
| 2 | divider | 20 | 1.358 | +0.289 | divider ratio | 1.8 |
| 3 | latch_pmos | 2 | 0.838 | +0.075 | latch referred | 1.5 |
| 4 | release | 2 | 0.820 | -0.035 | latch referred | 1.5 |
| 5 | replica | 20 | 0.130 | -0.008 |  |  |
| 6 | filter_caps | 2 | 0.121 | -0.012 |  |  |
| 7 | trim_units | 32 | 0.049 | -0.018 | trim units | 0.3 |
| 8 | latch_nmos | 2 | 0.042 | -0.023 | latch referred | 1.5 |
| 9 | neutralisation | 2 | 0.039 | -0.042 |  |  |
| 10 | periphery | 120 | 0.022 | -0.025 |  |  |
| 11 | precharge | 2 | 0.019 | -0.029 | precharge and integration-node capacitance | 0.8 |
| 12 | tails | 2 | 0.002 | -0.026 |  |  |
| | RSS of the groups | | 3.556 | | plan | 4.1 |
| | all groups at once | | 3.499 | | | |

| budget line | budget (mV) | measured, RSS of its groups (mV) |
|---|---|---|
| input pair | 3.2 | 3.064 |
| divider ratio | 1.8 | 1.358 |
| latch referred | 1.5 | 1.173 |
| precharge and integration-node capacitance | 0.8 | 0.019 |
| trim units | 0.3 | 0.049 |

Method check, seed 1: every draw at once on the nominal netlist gives +6.977 mV, the mismatch netlist itself +7.008 mV (from 0.935 V): difference -0.031 mV, within 0.1 mV.

Cost: 1415 transients, 707 s CPU of the workers (713 s CPU of all processes), 358 s wall with 2 processes.
