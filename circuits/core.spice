* core: the comparator core, the block drawn in the second step: first stage, latch and the two
* trim banks on the integration nodes. A level above the leaf blocks (decks include it).
* It includes none of its leaves: a deck or a bench includes the leaf blocks (signoff supplies
* them from its configuration) and then this file.
.subckt core INP INN CLK_I CLKB_I BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 OUTP OUTN AVDD AVSS
XFS INP INN CLK_I DIP DIN AVDD AVSS first_stage
XTP DIP BP0 BP1 BP2 BP3 AVSS trim_array $ bank on the rail side, removed for a negative code
XTN DIN BN0 BN1 BN2 BN3 AVSS trim_array $ bank on the reference side, removed for a positive code
XL DIP DIN CLKB_I OUTP OUTN AVDD AVSS latch
.ends core
