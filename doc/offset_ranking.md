# Offset ranked by device group

Written by tools/offset_ranking.py (`make offset-ranking`). Schematic, tt, code 0, 48 mismatch samples (seeds 1-48); each group's draws put alone on the nominal netlist, threshold approached from above through the divider, comparator-referred, minus the nominal threshold (+0.200 mV from 0.935 V). Resolution 0.05 mV.

| rank | group | devices drawn | sigma (mV) | mean (mV) | budget line | budget (mV) |
|---|---|---|---|---|---|---|
| 1 | input_pair | 2 | 3.064 | -0.131 | input pair | 3.2 |
| 2 | divider | 20 | 1.357 | +0.330 | divider ratio | 1.8 |
| 3 | latch_pmos | 2 | 1.032 | +0.078 | latch referred | 1.5 |
| 4 | release | 2 | 0.876 | +0.105 | latch referred | 1.5 |
| 5 | replica | 20 | 0.125 | +0.038 |  |  |
| 6 | filter_caps | 2 | 0.120 | +0.043 |  |  |
| 7 | trim_units | 30 | 0.046 | +0.035 | trim units | 0.3 |
| 8 | latch_nmos | 2 | 0.042 | +0.035 | latch referred | 1.5 |
| 9 | neutralisation | 2 | 0.040 | +0.014 |  |  |
| 10 | periphery | 102 | 0.032 | +0.027 |  |  |
| 11 | precharge | 2 | 0.005 | +0.029 | precharge and integration-node capacitance | 0.8 |
| 12 | tails | 2 | 0.003 | +0.030 |  |  |
| | RSS of the groups | | 3.619 | | plan | 4.1 |
| | all groups at once | | 3.677 | | | |

| budget line | budget (mV) | measured, RSS of its groups (mV) |
|---|---|---|
| input pair | 3.2 | 3.064 |
| divider ratio | 1.8 | 1.357 |
| latch referred | 1.5 | 1.354 |
| precharge and integration-node capacitance | 0.8 | 0.005 |
| trim units | 0.3 | 0.046 |

Method check, seed 1: every draw at once on the nominal netlist gives +6.100 mV, the mismatch netlist itself +6.069 mV (from 0.935 V): difference +0.031 mV, within 0.1 mV.

Cost: 1431 transients, 654 s CPU of the workers (659 s CPU of all processes), 337 s wall with 2 processes.
