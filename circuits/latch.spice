* latch: the cross-coupled second stage of the double-tail comparator, with its PMOS tail.
* While CLKB_I is high the tail is off and the release devices, gated by DIP and DIN at AVDD, hold
* both outputs low (the SR latch after it then holds its state). When CLKB_I falls the tail
* feeds the cross-coupled pair; the integration node that falls first turns its release device
* off first, and that side's output rises and regenerates.
* OUTP high: the rail side (DIP) fell first, INP > INN, rail above the threshold.
* OUTN high: INP < INN, rail below the threshold (sets the flag).
.subckt latch DIP DIN CLKB_I OUTP OUTN AVDD AVSS
* tail: 4 um gives the regeneration current for about 0.3 ns at 5 mV (tt); it only conducts
* in evaluation.
XMTL VL CLKB_I AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16 $ tail
* cross-coupled inverters. Their mismatch is divided only by the first stage's gain
* (gm/I)(AVDD - V_release), about 4-5 here, so they are sized for offset, not only speed: each
* PMOS 2 x 0.35 (5.9 mV/sqrt(w l) = 7.0 mV sigma) and each NMOS 1 x 0.3, whose offset barely reaches
* the input (the release devices hold the outputs until the race is decided).
XMP1 OUTP OUTN VL AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 OUTN OUTP VL AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 OUTP OUTN AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 OUTN OUTP AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* release devices, gated by the integration nodes. 2.2 x 0.3: strong against the latch PMOS, so
* the outputs stay low until the integration nodes have fallen further (more first-stage gain,
* which divides the PMOS offset down), and large enough for their own offset (sigma 5.8 mV each
* with the kit's small-device factor). Their gates (about 5.5 fF) are most of the fixed part of
* C_Di, which sets the trim step with the trim units (about 1.65 mV at tt for one unit).
XMR1 OUTP DIP AVSS AVSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.3 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMR2 OUTN DIN AVSS AVSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.3 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
.ends latch
