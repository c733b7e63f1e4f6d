* core: the comparator core, drawn by layout/core.py: first stage, latch and the two trim banks on
* the integration nodes. Its wiring comes from the extraction, so no wire load stands here.
* It includes none of its leaves: signoff supplies the drawn core whole, and a deck that simulates
* this schematic includes first_stage, latch and trim_array ahead of it.
.subckt core INP INN CLK_I CLKB_I BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 OUTP OUTN AVDD AVSS
XFS INP INN CLK_I DIP DIN AVDD AVSS first_stage
XTP DIP BP0 BP1 BP2 BP3 AVSS trim_array $ bank on the rail side, removed for a negative code
XTN DIN BN0 BN1 BN2 BN3 AVSS trim_array $ bank on the reference side, removed for a positive code
XL DIP DIN CLKB_I OUTP OUTN AVDD AVSS latch
.ends core
