* first_stage: the integrating first stage of the double-tail latched comparator.
* INP is the filtered, divided rail; INN the filtered reference. While CLK_I is low the PMOS
* precharge holds DIP and DIN at AVDD and the tail is off. When CLK_I rises the tail turns on and
* each integration node falls at I/C_Di: the node of the side with the larger gate voltage
* (higher current) falls first. The latch turns the time difference into the decision.
* Device sizes in um. Junction areas: 0.29 um per diffusion strip, inner strips shared.
.subckt first_stage INP INN CLK_I DIP DIN AVDD AVSS
* input pair: W*L = 7 x 0.43 = 3 um2 per device for a 3.3 mV pair offset sigma (3.36 mV*um per
* device, times the kit's short-channel factor of 1.2); W/L = 16 for the integration current
* (about 0.17 mA a side at the start) that brings the nodes down within 0.3 ns; nf=2 keeps the
* drain strip shared and small (the drain is on the integration node, part of C_Di).
XM1 DIP INP CS AVSS sky130_fd_pr__nfet_01v8 w=7 l=0.43 nf=2 ad=1.015 as=2.03 pd=0.58 ps=8.16 $ rail side
XM2 DIN INN CS AVSS sky130_fd_pr__nfet_01v8 w=7 l=0.43 nf=2 ad=1.015 as=2.03 pd=0.58 ps=8.16 $ reference side
* clocked tail: in triode when on, so the pair's common source sits near AVSS and the pair keeps
* its overdrive at ss, -20 C, 1.71 V; 8 um for the pair's 0.35 mA, more only adds gate charge
* to CLK_I.
XMT CS CLK_I AVSS AVSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74 $ tail
* precharge: 1 um brings 30 fF back to within 10 mV of AVDD well inside the 2 ns reset phase even
* at ss, -20 C, 1.71 V; larger adds drain capacitance to C_Di and clock feedthrough.
XMPC1 DIP CLK_I AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge DIP
XMPC2 DIN CLK_I AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge DIN
Cw_cs CS AVSS 1.0f $ estimated wire load
.ends first_stage
