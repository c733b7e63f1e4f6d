.subckt sr_latch S R FLAG AVDD AVSS
* input inverters
* The comparator outputs see only these two equal gates, whatever state the latch holds: a load
* that followed the state made the threshold depend on the previous decision.
XMNIS SB S AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: light on the latch output
XMPIS SB S AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XMNIR RB R AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to the S side
XMPIR RB R AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42

* NAND latch, Q = NAND(SB, QB), QB = NAND(RB, Q)
* Power-up: Q is coupled to AVDD and QB's pull-down is the strong side, so the latch comes up set
* and FLAG flagged from AVDD = 0.8 V until the first decision. Without them the latch sat
* balanced at mid-supply up to AVDD = 0.9 V.
XMNA1 Q SB NA AVSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ stacked pair, 2x minimum
XMNA2 NA QB AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XMPA1 Q SB AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMPA2 Q QB AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ power-up skew towards Q high
XMNB1 QB RB NB AVSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.82 ps=3.82 $ power-up skew towards QB low
XMNB2 NB Q AVSS AVSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.82 ps=3.82 $ power-up skew towards QB low
XMPB1 QB RB AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMPB2 QB Q AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XCQ Q AVDD sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ 9.7 fF: 17 nA into Q on a 1 us ramp, more than the latch's subthreshold pull at 0.5 V

* output gate, FLAG = NAND(SB, QB), a copy of Q that keeps the pin load off the latch
XMNF1 FLAG SB NF AVSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=3.18 ps=3.18 $ drives the flag register and 5 fF of wire
XMNF2 NF QB AVSS AVSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=3.18 ps=3.18
XMPF1 FLAG SB AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=3.18 ps=3.18 $ set edge, one stage after SB
XMPF2 FLAG QB AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=3.18 ps=3.18
Cw_sb SB AVSS 0.6f $ estimated wire load
Cw_rb RB AVSS 0.6f $ estimated wire load
Cw_q Q AVSS 0.8f $ estimated wire load
Cw_qb QB AVSS 0.8f $ estimated wire load
Cw_na NA AVSS 0.1f $ estimated wire load
Cw_nb NB AVSS 0.1f $ estimated wire load
Cw_nf NF AVSS 0.1f $ estimated wire load
.ends sr_latch
