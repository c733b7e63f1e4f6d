.subckt core INP INN CLK_I CLKB_I BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 SP SN OUTP OUTN AVDD AVSS
* drawn by layout/core.py: the wiring comes from the extraction, so no wire load stands here
XFS INP INN CLK_I DIP DIN AVDD AVSS first_stage
XTP DIP BP0 BP1 BP2 BP3 SP AVSS trim_array $ bank on the rail side, removed for a negative code
XTN DIN BN0 BN1 BN2 BN3 SN AVSS trim_array $ bank on the reference side, removed for a positive code
XL DIP DIN CLKB_I OUTP OUTN AVDD AVSS latch
.ends core
