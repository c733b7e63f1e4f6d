.subckt latch DIP DIN CLKB_I OUTP OUTN AVDD AVSS
* tail
XMTL VL CLKB_I AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16 $ regeneration in about 0.3 ns at 5 mV, tt

* cross-coupled pair
* Its mismatch reaches the input divided only by the first stage's gain, so it is sized for offset.
XMP1 OUTP OUTN VL AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.7 um2: 7.0 mV sigma a device
XMP2 OUTN OUTP VL AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
XMN1 OUTP OUTN AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ held off by the release devices until the race is decided
XMN2 OUTN OUTP AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same

* release devices, gated by the integration nodes
XMR1 OUTP DIP AVSS AVSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.3 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ strong against the PMOS: more first-stage gain before release
XMR2 OUTN DIN AVSS AVSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.3 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ same
.ends latch
