.subckt first_stage INP INN CLK_I DIP DIN AVDD AVSS
* input pair
XM1 DIP INP CS AVSS sky130_fd_pr__nfet_01v8 w=7 l=0.43 nf=2 ad=1.015 as=2.03 pd=0.58 ps=8.16 $ 3 um2: 3.2 mV pair sigma; W/L 16 for 0.17 mA a side
XM2 DIN INN CS AVSS sky130_fd_pr__nfet_01v8 w=7 l=0.43 nf=2 ad=1.015 as=2.03 pd=0.58 ps=8.16 $ reference side, same

* neutralisation
* Each capacitor couples an input to the opposite integration node, so the Di swing reaches both
* inputs alike and the pair's gate-drain feedback no longer eats the input difference.
XMN1 INP DIN sky130_fd_pr__cap_mim_m3_1 w=1.24 l=1.24 $ 1.24 um: kept difference 0.91 at ff on the extracted core; 1.3 um took the memory at ss past 0.5 mV
XMN2 INN DIP sky130_fd_pr__cap_mim_m3_1 w=1.24 l=1.24 $ mirror of XMN1

* clocked tail and precharge
XMT CS CLK_I AVSS AVSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74 $ triode when on: keeps the pair's overdrive at ss, -20 C, 1.71 V
XMPC1 DIP CLK_I AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 30 fF to within 10 mV of AVDD in the reset phase at ss
XMPC2 DIN CLK_I AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same for DIN
.ends first_stage
