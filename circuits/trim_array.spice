.subckt trim_array DI B0 B1 B2 B3 S AVSS
* Each unit is a gate on DI over a channel tied to its bit line: a line at AVSS lets the channel
* form (unit on), one at AVDD keeps it off. One single-finger instance per unit: the kit picks its
* model bin by total width, and 0.42 um fingers in a wider device fall in bins that fail at ss.
XU0 B0 DI B0 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.23 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ bit 0, 1 unit: 0.42 x 0.23 for a 1.8 mV first step at tt, extracted
XU1_0 B1 DI B1 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.23 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ bit 1, 2 units
XU1_1 B1 DI B1 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.23 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2_0 B2 DI B2 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.23 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ bit 2, 4 units
XU2_1 B2 DI B2 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.23 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2_2 B2 DI B2 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.23 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2_3 B2 DI B2 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.23 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_0 B3 DI B3 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.23 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ bit 3, 8 units
XU3_1 B3 DI B3 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.23 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_2 B3 DI B3 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.23 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_3 B3 DI B3 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.23 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_4 B3 DI B3 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.23 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_5 B3 DI B3 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.23 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_6 B3 DI B3 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.23 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_7 B3 DI B3 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.23 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUS S DI S AVSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.23 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ split unit: 0.63 x 0.23 switches 1.50 units on the bare devices (.ac, five corners)
.ends trim_array
